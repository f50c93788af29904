.. written by study/output_stage.py --jobs 3 --table doc/output_stage.rst on 2026-12-20 at commit a2e98cd-dirty

====  ======  =========  =====  ==========  =======  =======  ==============  =======  ===========  =========  ============  ========  =========
name  stage   view       sites  dq_typical  dq_slow  dq_fast  transparent_fj  gate_fj  gate_cap_ff  reject_ps  failing_nets  judged_%  beyond_ps
====  ======  =========  =====  ==========  =======  =======  ==============  =======  ===========  =========  ============  ========  =========
O0    single  schematic  -      605         -        -        22.44           3.80     5.27         <167       6 of 8        165.3     2836
O0    single  extracted  56     850         1519     549      33.86           10.51    14.39        221        8 of 8        165.8     1569
O1    single  schematic  -      636         -        -        24.34           4.16     5.41         178        6 of 8        162.2     2905
O1    single  extracted  56     881         1575     568      35.63           10.81    14.48        239        7 of 8        162.2     1547
O2    single  schematic  -      748         -        -        31.46           4.53     6.43         237        6 of 8        144.2     3173
O2    single  extracted  -      -           -        -        -               -        -            -          -             -         -
O3    single  schematic  -      899         -        -        43.90           5.25     7.58         321        6 of 8        119.2     3694
O3    single  extracted  -      -           -        -        -               -        -            -          -             -         -
O4    single  schematic  -      1238        -        -        87.97           5.26     7.58         518        6 of 8        102.0     4185
O4    single  extracted  -      -           -        -        -               -        -            -          -             -         -
S1    split   schematic  -      931         -        -        52.04           4.56     6.41         298        6 of 18       164.1     3282
S1    split   extracted  75     1998        -        1215     100.06          13.33    19.24        666        4 of 18       164.1     2178
S2    split   schematic  -      757         -        -        37.32           4.56     6.41         216        7 of 18       171.6     3179
S2    split   extracted  77     1672        -        1058     70.18           13.34    19.33        535        5 of 18       170.7     1631
====  ======  =========  =====  ==========  =======  =======  ==============  =======  ===========  =========  ============  ========  =========

====  =========  ====  ======  ========  =========  ===========================
name  view       net   upsets  judged_%  beyond_ps  largest judged move
====  =========  ====  ======  ========  =========  ===========================
O0    schematic  qi    12      102.4     1529       slow_1p08V_125C 0 down fast
O0    schematic  Q     15      165.3     1086       slow_1p08V_125C 0 up fast
O0    schematic  c1n   6       102.3     1238       typ_1p20V_25C 0 down fast
O0    schematic  c2n   12      102.4     1533       slow_1p08V_125C 0 down fast
O0    schematic  c1p   13      101.4     2836       slow_1p08V_125C 1 up fast
O0    schematic  c2p   12      102.2     1539       slow_1p08V_125C 0 down fast
O0    schematic  sn    0       0.4       0          typ_1p20V_25C 1 down fast
O0    schematic  sp    0       2.1       0          typ_1p20V_25C 0 down fast
O0    extracted  qi    12      101.5     1569       typ_1p20V_25C 0 down fast
O0    extracted  Q     15      165.8     1086       slow_1p08V_125C 0 up fast
O0    extracted  c1n   6       101.3     1300       slow_1p08V_125C 0 down fast
O0    extracted  c2n   12      101.5     1533       typ_1p20V_25C 0 down fast
O0    extracted  c1p   11      100.9     1294       slow_1p08V_125C 1 up fast
O0    extracted  c2p   12      101.5     1537       typ_1p20V_25C 0 down fast
O0    extracted  sn    1       16.3      132        slow_1p08V_125C 1 up fast
O0    extracted  sp    3       88.2      278        typ_1p20V_25C 0 down fast
O1    schematic  qi    11      102.2     1528       slow_1p08V_125C 0 down fast
O1    schematic  Q     13      162.2     1086       slow_1p08V_125C 1 down fast
O1    schematic  c1n   6       102.1     1267       slow_1p08V_125C 0 down fast
O1    schematic  c2n   12      102.2     1535       typ_1p20V_25C 0 down fast
O1    schematic  c1p   12      101.5     2905       typ_1p20V_25C 1 up fast
O1    schematic  c2p   12      102.1     1415       slow_1p08V_125C 0 down fast
O1    schematic  sn    0       0.3       0          slow_1p08V_125C 1 down fast
O1    schematic  sp    0       0.7       0          slow_1p08V_125C 0 down fast
O1    extracted  qi    11      101.5     1547       typ_1p20V_25C 0 down fast
O1    extracted  Q     13      162.2     1086       slow_1p08V_125C 1 down fast
O1    extracted  c1n   6       101.3     1329       typ_1p20V_25C 0 down fast
O1    extracted  c2n   12      101.5     1537       typ_1p20V_25C 0 down fast
O1    extracted  c1p   9       101.2     1052       typ_1p20V_25C 1 up fast
O1    extracted  c2p   12      101.4     1417       slow_1p08V_125C 0 down fast
O1    extracted  sn    0       2.4       75         slow_1p08V_125C 1 up fast
O1    extracted  sp    3       73.6      213        typ_1p20V_25C 0 down fast
O2    schematic  qi    10      102.7     1378       slow_1p08V_125C 0 down fast
O2    schematic  Q     8       144.2     946        slow_1p08V_125C 1 down fast
O2    schematic  c1n   6       102.5     1096       slow_1p08V_125C 0 down fast
O2    schematic  c2n   12      102.7     1330       slow_1p08V_125C 0 down fast
O2    schematic  c1p   15      101.3     3173       slow_1p08V_125C 1 up fast
O2    schematic  c2p   12      102.8     1341       fast_1p32V_m40C 0 down fast
O2    schematic  sn    0       0.4       0          slow_1p08V_125C 1 down fast
O2    schematic  sp    0       0.4       0          slow_1p08V_125C 1 down fast
O3    schematic  qi    9       102.3     1284       slow_1p08V_125C 0 down fast
O3    schematic  Q     6       119.2     855        slow_1p08V_125C 1 down fast
O3    schematic  c1n   8       102.5     1000       typ_1p20V_25C 0 down fast
O3    schematic  c2n   12      102.3     1238       fast_1p32V_m40C 0 down fast
O3    schematic  c1p   15      101.8     3315       slow_1p08V_125C 1 down slow
O3    schematic  c2p   12      102.9     3694       fast_1p32V_m40C 0 down fast
O3    schematic  sn    0       0.4       0          slow_1p08V_125C 1 down fast
O3    schematic  sp    0       0.4       0          slow_1p08V_125C 1 down fast
O4    schematic  qi    10      101.9     1378       typ_1p20V_25C 0 down fast
O4    schematic  Q     2       62.3      718        slow_1p08V_125C 1 down fast
O4    schematic  c1n   7       101.7     1075       typ_1p20V_25C 0 down fast
O4    schematic  c2n   12      101.8     1319       typ_1p20V_25C 0 down fast
O4    schematic  c1p   13      100.9     3399       slow_1p08V_125C 1 up slow
O4    schematic  c2p   12      102.0     4185       typ_1p20V_25C 0 down fast
O4    schematic  sn    0       0.3       0          typ_1p20V_25C 1 down fast
O4    schematic  sp    0       0.3       0          typ_1p20V_25C 1 up slow
S1    schematic  qia   0       4.9       38         typ_1p20V_25C 1 up fast
S1    schematic  c1na  0       2.3       0          typ_1p20V_25C 1 down fast
S1    schematic  c2na  0       2.4       5          slow_1p08V_125C 1 down fast
S1    schematic  c1pa  1       103.6     3227       fast_1p32V_m40C 1 down fast
S1    schematic  c2pa  0       4.7       29         slow_1p08V_125C 1 up fast
S1    schematic  sna   0       0.8       0          typ_1p20V_25C 1 down fast
S1    schematic  spa   0       0.7       0          slow_1p08V_125C 0 down fast
S1    schematic  qib   0       2.5       0          slow_1p08V_125C 1 up fast
S1    schematic  c1nb  0       1.1       0          slow_1p08V_125C 0 down fast
S1    schematic  c2nb  0       1.0       0          slow_1p08V_125C 0 down fast
S1    schematic  c1pb  1       101.0     3282       fast_1p32V_m40C 1 down fast
S1    schematic  c2pb  0       2.6       0          slow_1p08V_125C 1 up fast
S1    schematic  snb   0       0.5       0          slow_1p08V_125C 1 up slow
S1    schematic  spb   0       0.5       0          slow_1p08V_125C 1 down slow
S1    schematic  Q     18      164.1     1742       slow_1p08V_125C 0 up fast
S1    schematic  on    18      134.5     1645       fast_1p32V_m40C 1 down fast
S1    schematic  op    18      134.2     1652       typ_1p20V_25C 1 down fast
S1    schematic  qk    12      88.0      1950       slow_1p08V_125C 1 up slow
S1    extracted  qia   0       3.6       46         slow_1p08V_125C 1 up fast
S1    extracted  c1na  0       1.7       0          slow_1p08V_125C 1 down fast
S1    extracted  c2na  0       1.6       0          slow_1p08V_125C 1 down fast
S1    extracted  c1pa  0       2.4       0          fast_1p32V_m40C 1 up fast
S1    extracted  c2pa  0       4.1       18         slow_1p08V_125C 1 up fast
S1    extracted  sna   0       1.4       4          slow_1p08V_125C 1 up fast
S1    extracted  spa   0       3.5       14         slow_1p08V_125C 1 down fast
S1    extracted  qib   0       1.8       0          slow_1p08V_125C 1 up fast
S1    extracted  c1nb  0       0.9       0          slow_1p08V_125C 0 down fast
S1    extracted  c2nb  0       0.9       0          slow_1p08V_125C 1 up slow
S1    extracted  c1pb  0       1.4       0          typ_1p20V_25C 1 up fast
S1    extracted  c2pb  0       1.9       0          slow_1p08V_125C 1 up fast
S1    extracted  snb   0       0.9       0          slow_1p08V_125C 1 up fast
S1    extracted  spb   0       2.8       9          slow_1p08V_125C 1 down fast
S1    extracted  Q     18      164.1     1985       slow_1p08V_125C 0 up fast
S1    extracted  on    18      135.1     1889       fast_1p32V_m40C 1 down fast
S1    extracted  op    18      145.7     1894       typ_1p20V_25C 1 down fast
S1    extracted  qk    12      87.9      2178       slow_1p08V_125C 1 up slow
S2    schematic  qia   3       10.7      184        typ_1p20V_25C 1 up fast
S2    schematic  c1na  0       6.1       0          typ_1p20V_25C 0 down fast
S2    schematic  c2na  0       6.5       24         fast_1p32V_m40C 0 down fast
S2    schematic  c1pa  1       101.9     3179       fast_1p32V_m40C 1 down fast
S2    schematic  c2pa  0       9.8       119        typ_1p20V_25C 1 up fast
S2    schematic  sna   0       0.9       0          typ_1p20V_25C 1 down fast
S2    schematic  spa   0       0.7       0          slow_1p08V_125C 0 down fast
S2    schematic  qib   0       6.9       0          slow_1p08V_125C 1 up fast
S2    schematic  c1nb  0       3.5       0          typ_1p20V_25C 0 down fast
S2    schematic  c2nb  0       4.1       0          slow_1p08V_125C 0 down fast
S2    schematic  c1pb  1       101.6     3171       fast_1p32V_m40C 1 down fast
S2    schematic  c2pb  0       6.3       0          slow_1p08V_125C 1 up fast
S2    schematic  snb   0       0.5       0          slow_1p08V_125C 1 down slow
S2    schematic  spb   0       0.5       0          slow_1p08V_125C 1 down slow
S2    schematic  Q     20      171.6     1511       slow_1p08V_125C 0 up fast
S2    schematic  on    18      152.1     1345       typ_1p20V_25C 1 down slow
S2    schematic  op    19      157.4     1352       typ_1p20V_25C 1 down fast
S2    schematic  qk    6       22.1      1196       typ_1p20V_25C 1 up fast
S2    extracted  qia   1       10.3      163        slow_1p08V_125C 1 up fast
S2    extracted  c1na  0       4.0       0          typ_1p20V_25C 0 down fast
S2    extracted  c2na  0       6.7       14         slow_1p08V_125C 0 down fast
S2    extracted  c1pa  0       5.0       0          typ_1p20V_25C 1 up fast
S2    extracted  c2pa  0       9.7       92         slow_1p08V_125C 1 up fast
S2    extracted  sna   0       1.7       9          slow_1p08V_125C 0 up fast
S2    extracted  spa   0       4.4       28         slow_1p08V_125C 1 down fast
S2    extracted  qib   0       4.8       0          slow_1p08V_125C 1 up fast
S2    extracted  c1nb  0       2.6       0          typ_1p20V_25C 0 down fast
S2    extracted  c2nb  0       3.0       0          slow_1p08V_125C 0 down fast
S2    extracted  c1pb  0       3.0       0          typ_1p20V_25C 1 up fast
S2    extracted  c2pb  0       4.4       0          slow_1p08V_125C 1 up fast
S2    extracted  snb   0       1.2       0          slow_1p08V_125C 1 up fast
S2    extracted  spb   0       3.7       16         slow_1p08V_125C 1 down fast
S2    extracted  Q     21      170.7     1631       slow_1p08V_125C 0 up fast
S2    extracted  on    18      156.3     1494       typ_1p20V_25C 1 down slow
S2    extracted  op    20      164.7     1444       typ_1p20V_25C 1 down fast
S2    extracted  qk    6       22.1      1217       typ_1p20V_25C 1 up fast
====  =========  ====  ======  ========  =========  ===========================

These runs could not be measured in full:

- O2 extracted: ``isf_output_o2 c_first: nmos width 0.9 um is over the 0.74 um that the row holds``
- O3 extracted: ``isf_output_o3 c_first: nmos width 1.35 um is over the 0.74 um that the row holds``
- O4 extracted: ``isf_output_o4 c_first: nmos width 1.35 um is over the 0.74 um that the row holds``
- S1 extracted: ``latch bench at slow_1p08V_125C: Q has not settled within the window: slow_high_v = 0.2442 V``
- S2 extracted: ``latch bench at slow_1p08V_125C: Q has not settled within the window: slow_high_v = 0.8782 V``
