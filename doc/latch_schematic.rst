.. written by study/latch_study.py --jobs 4 --table doc/latch_schematic.rst on 2026-12-20 at commit dd75b5c-dirty

==================  =======================  =======================  =======================  =======================  =======================  =======================  ==========  =======  =======  ===========  ===========  ===========  ===========  ==============  =======  ========  ==========  ===============  ==============
name                weak                     stack                    feedback                 C-element                R                        output                   dq_typical  dq_slow  dq_fast  reject_rise  reject_fall  bypass_rise  bypass_fall  transparent_fj  gate_fj  forced_%  restore_ps  strike_judged_%  strike_whole_%
==================  =======================  =======================  =======================  =======================  =======================  =======================  ==========  =======  =======  ===========  ===========  ===========  ===========  ==============  =======  ========  ==========  ===============  ==============
A0                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  710         1249     467      248          244          224          225          21.21           3.13     100.9     644         101.5            101.5
A1                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  797         1399     525      286          283          253          262          22.02           3.13     1.9       710         100.1            100.1
A2                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 1/0.13      n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  720         1266     473      250          247          226          227          22.28           3.24     1.2       644         101.5            101.5
A3                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 1/0.13      n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  809         1422     532      289          286          256          264          23.11           3.24     1.8       710         99.9             99.9
A4                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 1/0.13      n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  923         1627     607      351          332          303          307          24.17           3.24     2.4       799         99.9             99.9
A5                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  909         1599     599      345          328          299          304          23.06           3.13     2.5       799         99.9             99.9
A6                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.8 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  1088        1922     716      456          399          378          368          24.78           3.13     3.1       935         99.9             99.9
B1                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  788         1382     520      283          281          251          260          21.21           3.05     100.7     709         101.1            101.1
B2                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  898         1578     592      340          327          295          302          22.23           3.05     4.6       799         100.4            100.4
B3                  n 0.15/1.2 p 0.15/0.45   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  651         1135     431      244          233          213          214          20.21           3.05     100.6     2313        101.1            101.1
B4                  n 0.15/1.2 p 0.15/0.45   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  660         1152     436      248          235          215          215          21.02           3.13     1.9       2313        100.1            100.1
B5                  n 0.15/1.2 p 0.15/0.45   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  747         1308     494      301          268          257          245          21.21           3.05     4.6       2544        100.4            100.4
B6                  n 0.15/1.2 p 0.15/0.45   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  758         1328     500      308          269          260          247          22.03           3.13     2.5       2545        99.9             99.9
B7                  n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  561         973      372      226          194          194          176          19.51           3.05     100.6     stays       101.0            101.0
B8                  n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  569         989      377      230          197          197          178          20.32           3.13     1.9       stays       100.1            100.1
B9                  n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  648         1128     429      285          219          238          200          20.49           3.05     4.6       stays       100.3            100.3
B10                 n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  658         1148     435      291          221          243          202          21.31           3.13     2.5       stays       100.0            100.0
C08-02a             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.3/0.13   n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  740         1271     495      294          306          246          262          20.57           2.89     4.6       stays       100.4            100.4
C08-02b             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  748         1286     501      297          312          248          267          21.05           3.05     4.6       stays       100.3            100.3
C08-02c             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  747         1283     499      298          308          248          264          21.00           2.93     2.7       stays       99.2             99.2
C08-03a             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.3/0.13   n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  858         1471     575      314          420          261          346          21.41           2.89     4.6       stays       100.4            100.4
C08-03b             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  869         1490     582      316          428          263          355          21.90           3.05     4.6       stays       100.3            100.3
C08-03c             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  866         1486     580      318          423          263          351          21.85           2.93     2.7       stays       99.2             99.2
C1-02a              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.3/0.13   n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  780         1342     522      293          328          246          285          20.88           2.89     4.6       stays       100.4            100.4
C1-02b              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  789         1357     527      295          334          247          290          21.36           3.05     4.6       stays       100.3            100.3
C1-02c              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  787         1354     526      296          332          249          288          21.30           2.93     2.6       stays       99.2             99.2
C1-03a              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.3/0.13   n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  899         1543     602      313          441          262          366          21.71           2.89     4.6       stays       100.4            100.4
C1-03b              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  910         1562     609      315          450          263          375          22.21           3.05     4.6       stays       100.3            100.3
C1-03c              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  907         1558     607      315          444          264          369          22.15           2.93     2.7       stays       99.2             99.2
D06-09              n 0.15/0.6 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  709         1215     474      300          289          250          245          20.71           2.93     2.7       stays       99.2             99.2
D06-05              n 0.15/0.6 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  718         1229     482      318          293          249          246          21.38           2.93     2.4       stays       99.2             99.2
D06-03              n 0.15/0.6 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.3 p 0.15/0.3    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  737         1259     495      333          306          248          245          22.16           2.93     2.2       stays       99.2             99.2
D06-013             n 0.15/0.6 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  799         1332     546      341          400          250          246          24.00           2.93     2.1       stays       99.2             99.2
D08-09              n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  747         1283     499      298          308          248          264          21.00           2.93     2.7       stays       99.2             99.2
D08-05              n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  757         1299     508      314          313          248          265          21.69           2.93     2.4       stays       99.2             99.2
D08-03              n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.3 p 0.15/0.3    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  777         1330     522      329          327          248          265          22.50           2.93     2.2       stays       99.2             99.2
D08-013             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  840         1404     573      337          420          248          264          24.40           2.93     2.1       stays       99.2             99.2
E04-09              n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  633         1080     424      259          282          214          240          20.21           2.93     2.7       stays       99.3             99.3
E04-15              n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/1.5 p 0.15/1.5    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  640         1095     427      250          288          214          240          20.06           2.93     2.9       stays       99.3             99.3
E03-09              n 0.15/0.3 p 0.15/0.25   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  596         1016     400      238          278          197          237          19.97           2.93     2.7       stays       99.3             99.3
E03-15              n 0.15/0.3 p 0.15/0.25   n 0.15/0.5 p 0.15/0.2    n 0.15/1.5 p 0.15/1.5    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  604         1032     404      229          284          196          238          19.84           2.93     2.9       stays       99.3             99.3
F04-03              n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.3/0.13   n 0.74/0.13 p 1.12/0.13  638         1090     427      262          282          217          241          20.57           2.95     2.7       stays       99.2             99.2
F04-045             n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  643         1099     430      266          283          220          241          20.94           2.97     2.7       stays       99.1             99.1
F04-06              n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  648         1109     433      269          284          224          242          21.31           3.00     2.6       543         99.1             99.1
F06-03              n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.3/0.13   n 0.74/0.13 p 1.12/0.13  673         1153     451      259          303          215          259          20.85           2.95     2.7       stays       99.2             99.2
F06-045             n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  679         1164     454      262          305          219          260          21.21           2.97     2.6       584         99.1             99.1
F06-06              n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  684         1175     458      266          305          222          262          21.58           3.00     2.6       248         99.1             99.1
F08-03              n 0.15/0.8 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.3/0.13   n 0.74/0.13 p 1.12/0.13  711         1220     476      256          324          214          279          21.13           2.95     2.6       stays       99.2             99.2
F08-045             n 0.15/0.8 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  717         1232     479      259          326          216          281          21.50           2.97     2.6       307         99.1             99.1
F08-06              n 0.15/0.8 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  723         1244     483      263          330          220          285          21.88           3.00     2.6       248         99.1             99.1
G06-03-045          n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  955         1642     639      380          482          302          398          23.76           2.97     3.3       694         3.9              4.4
G06-03-06           n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  960         1652     642      382          483          304          399          24.13           3.00     3.3       294         3.6              4.4
G04-025-045         n 0.15/0.4 p 0.15/0.25   n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  888         1522     594      352          463          281          383          23.35           2.97     3.3       stays       4.0              4.4
G04-025-06          n 0.15/0.4 p 0.15/0.25   n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  892         1530     597      356          464          283          384          23.71           3.00     3.3       639         3.6              4.4
G04-02-045          n 0.15/0.4 p 0.15/0.2    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  860         1474     575      320          469          251          390          23.21           2.97     3.3       stays       4.0              4.4
G04-02-06           n 0.15/0.4 p 0.15/0.2    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  863         1481     577      321          470          253          391          23.58           3.00     3.3       638         3.7              4.4
G03-02-045          n 0.15/0.3 p 0.15/0.2    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  841         1441     563      321          457          254          380          23.09           2.97     3.3       stays       4.0              4.4
G03-02-06           n 0.15/0.3 p 0.15/0.2    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  845         1447     565      324          458          257          381          23.45           3.00     3.3       stays       3.7              4.4
H0.2-0.8-0.3        n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  706         1216     471      276          319          229          274          23.02           3.25     2.5       246         7.8              7.8
H0.2-0.8-0.45       n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  713         1230     475      278          324          232          279          23.49           3.42     2.4       245         0.8              3.3
H0.2-1-0.3          n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 1/0.13      n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  714         1231     476      279          324          232          279          23.57           3.31     2.4       245         7.2              7.2
H0.2-1-0.45         n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 1/0.13     n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  721         1245     480      282          329          235          283          24.04           3.48     2.3       245         0.5              3.2
H0.3-0.8-0.3        n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  827         1423     552      290          444          241          373          23.89           3.25     2.5       252         0.8              3.5
J0.56-0.9           n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  683         1180     454      261          296          217          251          22.01           3.42     2.2       246         0.8              3.0
J0.56-1.5           n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/1.5 p 0.15/1.5    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  690         1195     457      253          301          217          251          21.80           3.42     2.3       244         0.8              3.3
J0.42-0.9           n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.42/0.13 p 0.63/0.13  663         1147     440      250          275          206          230          21.01           3.42     1.9       246         0.8              2.7
J0.42-1.5           n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/1.5 p 0.15/1.5    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.42/0.13 p 0.63/0.13  672         1166     444      243          282          206          231          20.80           3.42     2.0       244         0.8              3.0
K0.5-0.45-0.2-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  692         1189     462      268          312          224          267          22.05           3.16     2.6       248         99.0             99.0
K0.5-0.45-0.4-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  912         1567     610      297          534          246          437          23.31           3.00     2.7       260         99.1             99.1
K0.5-0.45-0.4-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  925         1590     618      300          547          247          450          23.80           3.16     2.6       259         99.0             99.0
K0.5-0.8-0.2-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  699         1202     466      273          314          228          270          22.55           3.09     2.5       246         67.2             67.2
K0.5-0.8-0.4-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  934         1608     623      305          550          251          453          24.32           3.09     2.6       258         0.8              3.6
K0.5-0.8-0.4-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  946         1630     630      307          563          253          464          24.82           3.26     2.5       258         0.8              3.5
K0.8-0.45-0.2-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  828         1428     552      364          351          294          301          23.23           3.00     3.3       287         69.8             69.8
K0.8-0.45-0.2-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  837         1445     558      369          357          297          306          23.71           3.16     3.2       287         8.6              8.6
K0.8-0.45-0.3-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  972         1674     649      387          493          308          408          24.62           3.16     3.2       294         3.4              4.2
K0.8-0.45-0.4-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1091        1879     728      402          611          316          491          25.09           3.00     3.3       300         3.6              4.4
K0.8-0.45-0.4-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1105        1905     737      405          623          320          503          25.59           3.16     3.2       299         3.4              4.3
K0.8-0.8-0.2-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  846         1464     564      376          359          302          308          24.23           3.09     3.1       285         64.6             64.6
K0.8-0.8-0.2-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  855         1480     569      381          364          306          313          24.70           3.25     3.0       285         7.3              7.3
K0.8-0.8-0.4-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1116        1928     744      415          626          325          505          26.13           3.09     3.2       298         0.5              4.2
K0.8-0.8-0.4-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1129        1953     752      417          638          329          518          26.63           3.26     3.1       298         0.4              4.1
K1.2-0.45-0.2-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1040        1803     693      521          415          406          356          25.68           3.00     3.9       339         67.0             67.0
K1.2-0.45-0.2-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1051        1824     700      527          422          412          362          26.17           3.16     3.8       339         7.8              7.8
K1.2-0.45-0.4-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1358        2345     906      568          723          425          566          27.77           3.00     3.9       351         0.6              5.2
K1.2-0.45-0.4-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1374        2375     916      574          737          431          579          28.29           3.16     3.8       351         0.5              5.1
K1.2-0.8-0.2-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1064        1851     708      539          424          420          364          26.71           3.09     3.7       337         61.8             61.8
K1.2-0.8-0.2-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1075        1871     714      545          430          425          369          27.20           3.25     3.6       337         6.6              6.6
K1.2-0.8-0.4-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1389        2406     925      587          739          439          581          28.85           3.09     3.7       349         0.5              5.0
K1.2-0.8-0.4-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1404        2434     935      593          752          444          593          29.36           3.26     3.6       349         0.5              4.8
L0.6-0.3-0.45       n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  678         1169     451      257          294          213          250          21.65           3.40     2.2       578         0.8              3.0
L0.45-0.25-0.45     n 0.15/0.45 p 0.15/0.25  n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  629         1082     419      236          285          194          241          21.33           3.40     2.2       stays       0.9              3.0
L0.45-0.25-0.6      n 0.15/0.45 p 0.15/0.25  n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  633         1090     421      238          286          197          242          21.69           3.42     2.2       351         0.8              3.0
L0.4-0.2-0.45       n 0.15/0.4 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  598         1027     398      210          287          172          244          21.15           3.40     2.2       stays       0.9              3.0
L0.4-0.2-0.6        n 0.15/0.4 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  601         1035     400      213          287          175          244          21.51           3.42     2.2       535         0.8              3.0
L0.3-0.2-0.45       n 0.15/0.3 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  581         998      387      212          276          173          235          21.02           3.40     2.2       stays       0.9              3.0
L0.3-0.2-0.6        n 0.15/0.3 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  585         1005     389      215          277          176          236          21.38           3.42     2.2       stays       0.8              3.0
L0.3-0.15-0.45      n 0.15/0.3 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  557         957      369      182          285          <167         243          20.91           3.40     2.2       stays       0.9              3.0
L0.3-0.15-0.6       n 0.15/0.3 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  559         963      371      183          285          <167         244          21.27           3.42     2.2       stays       0.9              3.0
M0.13-0.15          n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  597         1034     395      <167         328          <167         283          21.62           3.42     2.2       stays       0.9              3.0
M0.13-0.3           n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  601         1042     397      <167         330          <167         285          22.03           3.61     2.2       1504        0.9              3.2
M0.15-0.15          n 0.15/0.6 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  610         1054     404      174          322          <167         277          21.67           3.42     2.2       1744        0.9              3.0
M0.15-0.3           n 0.15/0.6 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  614         1062     407      176          323          <167         278          22.07           3.61     2.2       427         0.9              3.2
M0.18-0.15          n 0.15/0.6 p 0.15/0.18   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  626         1081     416      195          314          <167         269          21.73           3.42     2.2       483         0.9              3.0
M0.18-0.3           n 0.15/0.6 p 0.15/0.18   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  631         1091     419      197          316          <167         271          22.14           3.61     2.2       280         0.9              3.2
M0.13-0.45          n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.45/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  605         1050     400      <167         332          <167         286          22.44           3.80     2.3       269         1.0              3.4
M0.13-0.6           n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.6/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  609         1058     402      <167         334          <167         288          22.86           3.99     2.3       296         1.0              3.5
M0.14-0.3           n 0.15/0.6 p 0.15/0.14   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  608         1052     402      167          326          <167         281          22.05           3.61     2.2       610         0.9              3.2
M0.14-0.45          n 0.15/0.6 p 0.15/0.14   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.45/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  612         1060     405      168          328          <167         283          22.46           3.80     2.3       269         1.0              3.4
==================  =======================  =======================  =======================  =======================  =======================  =======================  ==========  =======  =======  ===========  ===========  ===========  ===========  ==============  =======  ========  ==========  ===============  ==============
