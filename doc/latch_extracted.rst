.. written by study/latch_study.py --extracted --jobs 4 --table doc/latch_extracted.rst J0.56-0.9 L0.6-0.3-0.45 L0.45-0.25-0.45 L0.45-0.25-0.6 L0.4-0.2-0.45 L0.4-0.2-0.6 L0.3-0.2-0.45 L0.3-0.2-0.6 L0.3-0.15-0.45 L0.3-0.15-0.6 M0.13-0.15 M0.13-0.3 M0.15-0.15 M0.15-0.3 M0.18-0.15 M0.18-0.3 M0.13-0.45 M0.13-0.6 M0.14-0.3 M0.14-0.45 on 2026-12-20 at commit dd75b5c-dirty

===============  =======================  =====================  =====================  ======================  =======================  =======================  =====  ==========  =======  =======  ===========  ===========  ===========  ===========  ==============  =======  ========  ==========  ===============  ==============
name             weak                     stack                  feedback               C-element               R                        output                   sites  dq_typical  dq_slow  dq_fast  reject_rise  reject_fall  bypass_rise  bypass_fall  transparent_fj  gate_fj  forced_%  restore_ps  strike_judged_%  strike_whole_%
===============  =======================  =====================  =====================  ======================  =======================  =======================  =====  ==========  =======  =======  ===========  ===========  ===========  ===========  ==============  =======  ========  ==========  ===============  ==============
J0.56-0.9        n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     995         1769     645      412          397          348          344          33.80           10.23    5.2       398         0.6              9.3
L0.6-0.3-0.45    n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  56     989         1758     642      407          395          346          343          33.53           10.21    5.2       892         0.6              9.3
L0.45-0.25-0.45  n 0.15/0.45 p 0.15/0.25  n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  55     910         1612     592      367          373          310          317          33.13           10.20    5.2       stays       0.6              9.3
L0.45-0.25-0.6   n 0.15/0.45 p 0.15/0.25  n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  55     914         1621     594      371          374          312          319          33.41           10.22    5.2       578         0.6              9.3
L0.4-0.2-0.45    n 0.15/0.4 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  55     856         1516     557      320          375          269          318          32.90           10.20    5.2       stays       0.6              9.3
L0.4-0.2-0.6     n 0.15/0.4 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  55     860         1523     560      323          376          270          319          33.17           10.22    5.2       823         0.6              9.3
L0.3-0.2-0.45    n 0.15/0.3 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  55     832         1470     542      325          353          271          298          32.78           10.20    5.2       stays       0.6              9.3
L0.3-0.2-0.6     n 0.15/0.3 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  55     836         1477     544      327          354          274          298          33.05           10.21    5.2       stays       0.6              9.3
L0.3-0.15-0.45   n 0.15/0.3 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  55     786         1391     511      264          372          219          315          32.59           10.19    5.2       stays       0.6              9.3
L0.3-0.15-0.6    n 0.15/0.3 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  55     789         1397     513      265          373          221          316          32.86           10.21    5.2       stays       0.6              9.3
M0.13-0.15       n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     842         1503     544      218          453          182          394          33.17           10.22    5.2       stays       0.6              9.3
M0.13-0.3        n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  56     845         1509     546      219          455          183          395          33.49           10.35    5.3       2202        0.6              9.4
M0.15-0.15       n 0.15/0.6 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     865         1540     560      251          442          211          383          33.25           10.22    5.2       2598        0.6              9.3
M0.15-0.3        n 0.15/0.6 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  56     868         1546     562      253          444          213          384          33.57           10.36    5.3       653         0.6              9.4
M0.18-0.15       n 0.15/0.6 p 0.15/0.18   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     895         1590     581      291          430          245          372          33.36           10.22    5.2       755         0.6              9.3
M0.18-0.3        n 0.15/0.6 p 0.15/0.18   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  56     898         1597     583      294          431          248          373          33.68           10.36    5.3       441         0.6              9.4
M0.13-0.45       n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.45/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     850         1519     549      221          457          185          397          33.86           10.51    5.3       420         0.6              9.4
M0.13-0.6        n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.6/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  -      -           -        -        -            -            -            -            -               -        -         -           -                -
M0.14-0.3        n 0.15/0.6 p 0.15/0.14   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  56     857         1528     554      236          449          198          389          33.53           10.36    5.3       893         0.6              9.4
M0.14-0.45       n 0.15/0.6 p 0.15/0.14   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.45/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     862         1538     557      238          452          200          391          33.90           10.51    5.3       420         0.6              9.4
===============  =======================  =====================  =====================  ======================  =======================  =======================  =====  ==========  =======  =======  ===========  ===========  ===========  ===========  ==============  =======  ========  ==========  ===============  ==============

These candidates could not be run:

- M0.13-0.6: ``isf_latch_m0_13_0_6: the poly route of GATE passes 0.09 um from the poly of r_first, under Gat.b 0.18 um``
