Hardened latch study
====================

isf_dlhq_rh_1 is a D latch, transparent while GATE is high, built as the type-4 latch of "Low cost
and highly reliable radiation hardened latch design in 65 nm CMOS technology" (Section 3) with a
restore path added. Three parts hold the data. Parts 1 and 2 are fast: an input inverter (N1,
N2), a transmission gate (TG1, TG3), an inverter (I1, I4) and a clocked keeper (I2, I5). Part 3
has an input inverter N3, TG2, the weak inverter I3 and the clocked keeper I6. The Schmitt trigger
S drives qi from int3, the clocked C-element drives qi from int2 and int5 while the latch holds,
and the clocked C-element R drives int3 from int1 and int4 while the latch holds. An output
inverter drives Q from qi. Every transmission gate and keeper takes its inverted clock from a
clock inverter of its own part (ckb1, ckb2, ckb3), and the C-element and R from a fourth (ckbc),
so D and GATE reach gates only.

========= ======================================================================================
pin       function
========= ======================================================================================
D         data input, to the gates of N1, N2 and N3
GATE      clock, transparent while high
Q         output, equal to D while transparent and to the stored value while GATE is low
VDD, VSS  rails on Metal1, with the well and substrate ties under them
========= ======================================================================================

While GATE is high only part 3 and S reach qi, so a pulse on D that ends before int3 crosses the
far threshold of S is rejected, as in isf_setfilt_1. While GATE is low a strike that flips part 1
or part 2 leaves the C-element and R with unequal inputs, and S and part 3 hold qi. A strike that
flips part 3 makes S drive qi against the C-element until R has pulled int3 back, so the
C-element must beat S and R must beat I3.

Bench
-----

benches/latch.py measures the cell as signoff runs it, at every corner. An edge is a linear ramp
of 0.1 ns from 20% to 80% unless a row says otherwise, and Q carries 5 fF.

===================== ===========================================================================
figure                definition
===================== ===========================================================================
dq_ps                 mean of the rising and falling 50% delays from D to Q while GATE is high
transparent_energy_fj mean over a rising and a falling D edge of 1 ns (20% to 80%), GATE high, of
                      the energy drawn from VDD and delivered through D and GATE within 4 ns of
                      the edge, less 5 fF times VDD squared on the rising Q
gate_energy_fj        the same energy per GATE edge with D steady, the mean of a falling and a
                      rising GATE edge with D low and the same two with D high
reject_ps             the smaller of the widest positive and negative pulses on D, GATE high, that
                      move Q by less than half the supply through the pulse and 4 ns after it,
                      found by bisection to 2 ps
edge_capture_ps       the narrowest pulse on D of either polarity, ending at GATE's falling 50%
                      point, that leaves Q past half the supply toward the pulse 5 ns later; a
                      pulse under one full edge keeps the edge's slope and peaks below the rail
===================== ===========================================================================

The specification holds reject_ps to at least 200 ps and dq_ps to at most 2000 ps at every
corner, and transparent_energy_fj to at most 25 fJ and gate_energy_fj to at most 7 fJ at the
typical corner.

Hardening checks
----------------

The study adds three checks of the hold state to the bench's figures, in study/latch_study.py
and study/latch_review.py, at every corner and with either value stored.

====== =========================================================================================
column definition
====== =========================================================================================
q_%    part 3 forced to the wrong value in hold (int3 and int6 through 10 ohm switches for
       5 ns, from 2 ns after GATE falls): the largest move of Q from its rail, in percent of the
       supply, from the force to 6 ns after its release
rst_ps the time from the release until int3 crosses half the supply toward its value again,
       the largest over corners and stored values; "stays" where part 3 is still wrong 6 ns
       after the release
hit_%  1000 fC on int3 in hold, of the (5 ps, 50 ps) and the (20 ps, 200 ps) shape, pulling it
       away from its value, with GATE rising 3 ns after the strike and closing 2 ns later: the
       largest move of Q from its rail, in percent of the supply, from the moment the strike
       current falls below a tenth of its peak to 5 ns after GATE rises
====== =========================================================================================

The bypass columns brise and bfall are the widest rejected pulses at the fast corner with the
feedback pair of S left out, the change of the planted fault latch_schmitt_bypass.

On stand-ins in tests/test_latch_review_crosscheck.py the restore time of an RC node of 1 ns
comes out at RC ln 2 within 2%, and the charge that ngspice integrates from the strike source at
I0 (tf - tr) within 1%, for both shapes and both directions.

Method
------

Candidates are kept as data in study/latch_study.py, each as the devices that it sizes apart
from a first sizing (every device 0.15/0.13 um except I3 n 0.15/1.7 p 0.15/0.55, the feedback
pair 0.15/0.9, the C-element n 0.3 p 0.6 and the output stage n 0.74 p 1.12). The schematic of
a candidate is cells/isf_dlhq_rh_1.spice with every w and l replaced. ``--extracted`` draws the
candidate with layout/isf_dlhq_rh_1.py, extracts it with ``signoff extract`` in a project folder
of its own, and runs the same figures on the extracted netlist. ``--kit`` extracts the kit's
sg13g2_dlhq_1 from the kit's GDS and CDL and runs the bench on it.

Sizes are W/L in um, given for the first device of each group: weak is I3, stack is each input
stack device of S, feedback the pair XSFN and XSFP, C-element and R each of their three series
devices a side, output the output inverter. dq_tt, dq_ss and dq_ff are dq_ps at the three
corners, rise and fall the widest rejected pulses at the fast corner, brise and bfall the same
without the feedback pair, e_tr and e_gt the two energies at the typical corner. q_%, rst_ps
and hit_% are the largest over the three corners.

Schematic candidates
--------------------

The table was made on 2026-12-19 and 2026-12-20 by ``python3 study/latch_study.py --jobs 4``
(groups A to K, 90 candidates) and ``python3 study/latch_study.py --jobs 1`` with the nine
L candidates.

==================  =======================  =======================  =======================  =======================  =======================  =======================  =====  =====  =====  ====  ====  =====  =====  =====  ====  =====  ======  =====
name                weak                     stack                    feedback                 C-element                R                        output                   dq_tt  dq_ss  dq_ff  rise  fall  brise  bfall  e_tr   e_gt  q_%    rst_ps  hit_%
==================  =======================  =======================  =======================  =======================  =======================  =======================  =====  =====  =====  ====  ====  =====  =====  =====  ====  =====  ======  =====
A0                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  710    1249   467    248   244   224    225    21.21  3.13  100.9  644     101.5
A1                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  797    1399   525    286   283   253    262    22.02  3.13  1.9    710     100.1
A2                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 1/0.13      n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  720    1266   473    250   247   226    227    22.28  3.24  1.2    644     101.5
A3                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 1/0.13      n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  809    1422   532    289   286   256    264    23.11  3.24  1.8    710     99.9
A4                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 1/0.13      n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  923    1627   607    351   332   303    307    24.17  3.24  2.4    799     99.9
A5                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  909    1599   599    345   328   299    304    23.06  3.13  2.5    799     99.9
A6                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.8 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  1088   1922   716    456   399   378    368    24.78  3.13  3.1    935     99.9
B1                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  788    1382   520    283   281   251    260    21.21  3.05  100.7  709     101.1
B2                  n 0.15/1.7 p 0.15/0.55   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  898    1578   592    340   327   295    302    22.23  3.05  4.6    799     100.4
B3                  n 0.15/1.2 p 0.15/0.45   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  651    1135   431    244   233   213    214    20.21  3.05  100.6  2313    101.0
B4                  n 0.15/1.2 p 0.15/0.45   n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  660    1152   436    248   235   215    215    21.02  3.13  1.9    2313    100.1
B5                  n 0.15/1.2 p 0.15/0.45   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  747    1308   494    301   268   257    245    21.21  3.05  4.6    2544    100.4
B6                  n 0.15/1.2 p 0.15/0.45   n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  758    1328   500    308   269   260    247    22.03  3.13  2.5    2545    99.9
B7                  n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  561    973    372    226   194   194    176    19.51  3.05  100.6  stays   101.0
B8                  n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  569    989    377    230   197   197    178    20.32  3.13  1.9    stays   100.1
B9                  n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  648    1128   429    285   219   238    200    20.49  3.05  4.6    stays   100.3
B10                 n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.13   n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.6/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  658    1148   435    291   221   243    202    21.31  3.13  2.5    stays   100.0
C08-02a             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.3/0.13   n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  740    1271   495    294   306   246    262    20.57  2.89  4.6    stays   100.4
C08-02b             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  748    1286   501    297   312   248    267    21.05  3.05  4.6    stays   100.3
C08-02c             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  747    1283   499    298   308   248    264    21.00  2.93  2.7    stays   99.2
C08-03a             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.3/0.13   n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  858    1471   575    314   420   261    346    21.41  2.89  4.6    stays   100.4
C08-03b             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  869    1490   582    316   428   263    355    21.90  3.05  4.6    stays   100.3
C08-03c             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  866    1486   580    318   423   263    351    21.85  2.93  2.7    stays   99.2
C1-02a              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.3/0.13   n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  780    1342   522    293   328   246    285    20.88  2.89  4.6    stays   100.4
C1-02b              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  789    1357   527    295   334   247    290    21.36  3.05  4.6    stays   100.3
C1-02c              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  787    1354   526    296   332   249    288    21.30  2.93  2.6    stays   99.2
C1-03a              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.3/0.13   n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  899    1543   602    313   441   262    366    21.71  2.89  4.6    stays   100.4
C1-03b              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.3/0.13    n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  910    1562   609    315   450   263    375    22.21  3.05  4.6    stays   100.3
C1-03c              n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  907    1558   607    315   444   264    369    22.15  2.93  2.7    stays   99.2
D06-09              n 0.15/0.6 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  709    1215   474    300   289   250    245    20.71  2.93  2.7    stays   99.2
D06-05              n 0.15/0.6 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  718    1229   482    318   293   249    246    21.38  2.93  2.4    stays   99.2
D06-03              n 0.15/0.6 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.3 p 0.15/0.3    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  737    1259   495    333   306   248    245    22.16  2.93  2.2    stays   99.2
D06-013             n 0.15/0.6 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  799    1332   546    341   400   250    246    24.00  2.93  2.1    stays   99.2
D08-09              n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  747    1283   499    298   308   248    264    21.00  2.93  2.7    stays   99.2
D08-05              n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  757    1299   508    314   313   248    265    21.69  2.93  2.4    stays   99.2
D08-03              n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.3 p 0.15/0.3    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  777    1330   522    329   327   248    265    22.50  2.93  2.2    stays   99.2
D08-013             n 0.15/0.8 p 0.15/0.4    n 0.15/0.5 p 0.15/0.2    n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  840    1404   573    337   420   248    264    24.40  2.93  2.1    stays   99.2
E04-09              n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  633    1080   424    259   282   214    240    20.21  2.93  2.7    stays   99.3
E04-15              n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/1.5 p 0.15/1.5    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  640    1095   427    250   288   214    240    20.06  2.93  2.9    stays   99.3
E03-09              n 0.15/0.3 p 0.15/0.25   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  596    1016   400    238   278   197    237    19.97  2.93  2.7    stays   99.3
E03-15              n 0.15/0.3 p 0.15/0.25   n 0.15/0.5 p 0.15/0.2    n 0.15/1.5 p 0.15/1.5    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.15/0.13  n 0.74/0.13 p 1.12/0.13  604    1032   404    229   284   196    238    19.84  2.93  2.9    stays   99.3
F04-03              n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.3/0.13   n 0.74/0.13 p 1.12/0.13  638    1090   427    262   282   217    241    20.57  2.95  2.7    stays   99.2
F04-045             n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  643    1099   430    266   283   220    241    20.94  2.97  2.7    stays   99.1
F04-06              n 0.15/0.4 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  648    1109   433    269   284   224    242    21.31  3.00  2.6    543     99.1
F06-03              n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.3/0.13   n 0.74/0.13 p 1.12/0.13  673    1153   451    259   303   215    259    20.85  2.95  2.7    stays   99.2
F06-045             n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  679    1164   454    262   305   219    260    21.21  2.97  2.6    584     99.1
F06-06              n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  684    1175   458    266   305   222    262    21.58  3.00  2.6    248     99.1
F08-03              n 0.15/0.8 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.3/0.13   n 0.74/0.13 p 1.12/0.13  711    1220   476    256   324   214    279    21.13  2.95  2.6    stays   99.2
F08-045             n 0.15/0.8 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  717    1232   479    259   326   216    281    21.50  2.97  2.6    307     99.1
F08-06              n 0.15/0.8 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  723    1244   483    263   330   220    285    21.88  3.00  2.6    248     99.1
G06-03-045          n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  955    1642   639    380   482   302    398    23.76  2.97  3.3    694     3.9
G06-03-06           n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  960    1652   642    382   483   304    399    24.13  3.00  3.3    294     3.5
G04-025-045         n 0.15/0.4 p 0.15/0.25   n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  888    1522   594    352   463   281    383    23.35  2.97  3.3    stays   3.9
G04-025-06          n 0.15/0.4 p 0.15/0.25   n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  892    1530   597    356   464   283    384    23.71  3.00  3.3    639     3.6
G04-02-045          n 0.15/0.4 p 0.15/0.2    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  860    1474   575    320   469   251    390    23.21  2.97  3.3    stays   4.0
G04-02-06           n 0.15/0.4 p 0.15/0.2    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  863    1481   577    321   470   253    391    23.58  3.00  3.3    638     3.6
G03-02-045          n 0.15/0.3 p 0.15/0.2    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.45/0.13  n 0.74/0.13 p 1.12/0.13  841    1441   563    321   457   254    380    23.09  2.97  3.3    stays   4.0
G03-02-06           n 0.15/0.3 p 0.15/0.2    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  845    1447   565    324   458   257    381    23.45  3.00  3.3    stays   3.6
H0.2-0.8-0.3        n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  706    1216   471    276   319   229    274    23.02  3.25  2.5    246     7.8
H0.2-0.8-0.45       n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  713    1230   475    278   324   232    279    23.49  3.42  2.4    245     0.7
H0.2-1-0.3          n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 1/0.13      n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  714    1231   476    279   324   232    279    23.57  3.31  2.4    245     7.2
H0.2-1-0.45         n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 1/0.13     n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  721    1245   480    282   329   235    283    24.04  3.48  2.3    245     0.5
H0.3-0.8-0.3        n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  827    1423   552    290   444   241    373    23.89  3.25  2.5    252     0.8
J0.56-0.9           n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  683    1180   454    261   296   217    251    22.01  3.42  2.2    246     0.8
J0.56-1.5           n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/1.5 p 0.15/1.5    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  690    1195   457    253   301   217    251    21.80  3.42  2.3    244     0.8
J0.42-0.9           n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.42/0.13 p 0.63/0.13  663    1147   440    250   275   206    230    21.01  3.42  1.9    246     0.8
J0.42-1.5           n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/1.5 p 0.15/1.5    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.42/0.13 p 0.63/0.13  672    1166   444    243   282   206    231    20.80  3.42  2.0    244     0.8
K0.5-0.45-0.2-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  692    1189   462    268   312   224    267    22.05  3.16  2.6    248     99.0
K0.5-0.45-0.4-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  912    1567   610    297   534   246    437    23.31  3.00  2.7    260     99.1
K0.5-0.45-0.4-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  925    1590   618    300   547   247    450    23.80  3.16  2.6    259     99.1
K0.5-0.8-0.2-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  699    1202   466    273   314   228    270    22.55  3.09  2.5    246     67.2
K0.5-0.8-0.4-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  934    1608   623    305   550   251    453    24.32  3.09  2.6    258     0.8
K0.5-0.8-0.4-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  946    1630   630    307   563   253    464    24.82  3.26  2.5    258     0.8
K0.8-0.45-0.2-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  828    1428   552    364   351   294    301    23.23  3.00  3.3    287     69.8
K0.8-0.45-0.2-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  837    1445   558    369   357   297    306    23.71  3.16  3.2    287     8.6
K0.8-0.45-0.3-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.3    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  972    1674   649    387   493   308    408    24.62  3.16  3.2    294     3.4
K0.8-0.45-0.4-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1091   1879   728    402   611   316    491    25.09  3.00  3.3    300     3.6
K0.8-0.45-0.4-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1105   1905   737    405   623   320    503    25.59  3.16  3.2    299     3.4
K0.8-0.8-0.2-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  846    1464   564    376   359   302    308    24.23  3.09  3.1    285     64.6
K0.8-0.8-0.2-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  855    1480   569    381   364   306    313    24.70  3.25  3.0    285     7.3
K0.8-0.8-0.4-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1116   1928   744    415   626   325    505    26.13  3.09  3.2    298     0.5
K0.8-0.8-0.4-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/0.8 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1129   1953   752    417   638   329    518    26.63  3.26  3.1    298     0.4
K1.2-0.45-0.2-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1040   1803   693    521   415   406    356    25.68  3.00  3.9    339     67.0
K1.2-0.45-0.2-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1051   1824   700    527   422   412    362    26.17  3.16  3.8    339     7.8
K1.2-0.45-0.4-0.15  n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.45/0.13  n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1358   2345   906    568   723   425    566    27.77  3.00  3.9    351     0.6
K1.2-0.45-0.4-0.3   n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.45/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1374   2375   916    574   737   431    579    28.29  3.16  3.8    351     0.5
K1.2-0.8-0.2-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1064   1851   708    539   424   420    364    26.71  3.09  3.7    337     61.8
K1.2-0.8-0.2-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1075   1871   714    545   430   425    369    27.20  3.25  3.6    337     6.6
K1.2-0.8-0.4-0.15   n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.15/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1389   2406   925    587   739   439    581    28.85  3.09  3.7    349     0.5
K1.2-0.8-0.4-0.3    n 0.15/0.6 p 0.15/0.3    n 0.15/1.2 p 0.15/0.4    n 0.15/0.9 p 0.15/0.9    n 0.3/0.13 p 0.8/0.13    n 0.15/0.13 p 0.6/0.13   n 0.74/0.13 p 1.12/0.13  1404   2434   935    593   752   444    593    29.36  3.26  3.6    349     0.4
L0.6-0.3-0.45       n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  678    1169   451    257   294   213    250    21.65  3.40  2.2    578     0.8
L0.45-0.25-0.45     n 0.15/0.45 p 0.15/0.25  n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  629    1082   419    236   285   194    241    21.33  3.40  2.2    stays   0.9
L0.45-0.25-0.6      n 0.15/0.45 p 0.15/0.25  n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  633    1090   421    238   286   197    242    21.69  3.42  2.2    351     0.8
L0.4-0.2-0.45       n 0.15/0.4 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  598    1027   398    210   287   172    244    21.15  3.40  2.2    stays   0.9
L0.4-0.2-0.6        n 0.15/0.4 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  601    1035   400    213   287   175    244    21.51  3.42  2.2    535     0.8
L0.3-0.2-0.45       n 0.15/0.3 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  581    998    387    212   276   173    235    21.02  3.40  2.2    stays   0.9
L0.3-0.2-0.6        n 0.15/0.3 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  585    1005   389    215   277   176    236    21.38  3.42  2.2    stays   0.8
L0.3-0.15-0.45      n 0.15/0.3 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  557    957    369    182   285   <167   243    20.91  3.40  2.2    stays   0.9
L0.3-0.15-0.6       n 0.15/0.3 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2    n 0.15/0.9 p 0.15/0.9    n 0.45/0.13 p 0.8/0.13   n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  559    963    371    183   285   <167   244    21.27  3.42  2.2    stays   0.9
==================  =======================  =======================  =======================  =======================  =======================  =======================  =====  =====  =====  ====  ====  =====  =====  =====  ====  =====  ======  =====

Findings on schematics
----------------------

C-element against S
    With the input stacks of S at the least length and the C-element's pmos 0.6 um wide, part 3
    forced wrong with 0 stored pulls qi down until the output flips (A0, B1, B3, B7). S's nmos
    stack drives against the C-element's pmos stack, the weaker device type, so that case binds.
    S's nmos stack at 0.3 um or a C-element pmos of 1.0 um holds Q within 2% (A1, A2). The Schmitt
    feedback helps the C-element here, because a high qi keeps sn high.

R against I3
    R must pull int3 back against I3, whose input int6 stays wrong until int3 crosses the
    threshold of I6. R's pmos stack fights I3's nmos when 1 is stored, and a short I3 nmos wins
    (restore "stays" in B7 to B10 and in groups C to E). R's pmos at 0.6 um restores within
    250 ps on I3 n 0.6 um (F06-06).

Strikes on int3
    A strike of 1000 fC drives int3 past the rail for several hundred picoseconds, so S drives qi
    harder than with int3 only forced to the wrong rail. F06-06 holds Q within 3% with part 3
    forced but lets a strike move it by 99%. Either S must be weaker (nmos stack 0.8 um, group
    G, 1.5 to 2.5 fJ more) or the C-element stronger (group H), and with 1 stored the C-element's
    nmos stack must also beat S's pmos stack (group K). The C-element at n 0.45 and
    p 0.8 um with S's stacks at n 0.5 and p 0.2 um holds every strike within 1% (H0.2-0.8-0.45).

Output stage and feedback pair
    qi carries the gates of the output stage and of the feedback pair. An output stage of
    n 0.56 and p 0.84 um, three quarters of the kit's latch, saves 1.5 fJ (J0.56-0.9 against
    H0.2-0.8-0.45), and a longer feedback pair saves a further 0.2 fJ but needs more width.

Extracted candidates
--------------------

Extraction changes the picture. The extracted cell draws about 50% more energy per D edge and
three times the energy per GATE edge, and rejects half as much again, because the wiring of
int3 slows part 3. I3 was therefore sized again on extracted netlists, where its pmos sets the
rejected positive pulse and its nmos decides whether R can restore a stored 1. The table was
made on 2026-12-20 by ``python3 study/latch_study.py --extracted --jobs 3`` with J0.56-0.9 and
the L candidates and ``python3 study/latch_study.py --extracted --jobs 4`` with the M
candidates, in a checkout of commit 3233f48, whose layout scripts are those of the chosen cell.
M0.13-0.6 can't be drawn, because R's nmos of 0.6 um brings its gate 0.09 um from the poly route
of GATE, under Gat.b (0.18 um).

===============  =======================  =====================  =====================  ======================  =======================  =======================  =====  =====  =====  =====  ====  ====  =====  =====  =====  =====  ===  ======  =====
name             weak                     stack                  feedback               C-element               R                        output                   sites  dq_tt  dq_ss  dq_ff  rise  fall  brise  bfall  e_tr   e_gt   q_%  rst_ps  hit_%
===============  =======================  =====================  =====================  ======================  =======================  =======================  =====  =====  =====  =====  ====  ====  =====  =====  =====  =====  ===  ======  =====
J0.56-0.9        n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     995    1769   645    412   397   348    344    33.80  10.23  5.2  398     0.6
L0.6-0.3-0.45    n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  56     989    1758   642    407   395   346    343    33.53  10.21  5.2  892     0.6
L0.45-0.25-0.45  n 0.15/0.45 p 0.15/0.25  n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  55     910    1612   592    367   373   310    317    33.13  10.20  5.2  stays   0.6
L0.45-0.25-0.6   n 0.15/0.45 p 0.15/0.25  n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  55     914    1621   594    371   374   312    319    33.41  10.22  5.2  578     0.6
L0.4-0.2-0.45    n 0.15/0.4 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  55     856    1516   557    320   375   269    318    32.90  10.20  5.2  stays   0.6
L0.4-0.2-0.6     n 0.15/0.4 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  55     860    1523   560    323   376   270    319    33.17  10.22  5.2  823     0.6
L0.3-0.2-0.45    n 0.15/0.3 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  55     832    1470   542    325   353   271    298    32.78  10.20  5.2  stays   0.6
L0.3-0.2-0.6     n 0.15/0.3 p 0.15/0.2    n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  55     836    1477   544    327   354   274    298    33.05  10.21  5.2  stays   0.6
L0.3-0.15-0.45   n 0.15/0.3 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.45/0.13  n 0.56/0.13 p 0.84/0.13  55     786    1391   511    264   372   219    315    32.59  10.19  5.2  stays   0.6
L0.3-0.15-0.6    n 0.15/0.3 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  55     789    1397   513    265   373   221    316    32.86  10.21  5.2  stays   0.6
M0.13-0.15       n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     842    1503   544    218   453   182    394    33.17  10.22  5.2  stays   0.6
M0.13-0.3        n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  56     845    1509   546    219   455   183    395    33.49  10.35  5.3  2202    0.6
M0.15-0.15       n 0.15/0.6 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     865    1540   560    251   442   211    383    33.25  10.22  5.2  2598    0.6
M0.15-0.3        n 0.15/0.6 p 0.15/0.15   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  56     868    1546   562    253   444   213    384    33.57  10.36  5.3  653     0.6
M0.18-0.15       n 0.15/0.6 p 0.15/0.18   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.15/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     895    1590   581    291   430   245    372    33.36  10.22  5.2  755     0.6
M0.18-0.3        n 0.15/0.6 p 0.15/0.18   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  56     898    1597   583    294   431   248    373    33.68  10.36  5.3  441     0.6
M0.13-0.45       n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.45/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     850    1519   549    221   457   185    397    33.86  10.51  5.3  420     0.6
M0.13-0.6        n 0.15/0.6 p 0.15/0.13   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.6/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  -      -      -      -      -     -     -      -      -      -      -    -       -
M0.14-0.3        n 0.15/0.6 p 0.15/0.14   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.3/0.13 p 0.6/0.13    n 0.56/0.13 p 0.84/0.13  56     857    1528   554    236   449   198    389    33.53  10.36  5.3  893     0.6
M0.14-0.45       n 0.15/0.6 p 0.15/0.14   n 0.15/0.5 p 0.15/0.2  n 0.15/0.9 p 0.15/0.9  n 0.45/0.13 p 0.8/0.13  n 0.45/0.13 p 0.6/0.13   n 0.56/0.13 p 0.84/0.13  56     862    1538   557    238   452   200    391    33.90  10.51  5.3  420     0.6
===============  =======================  =====================  =====================  ======================  =======================  =======================  =====  =====  =====  =====  ====  ====  =====  =====  =====  =====  ===  ======  =====

Findings on extracted netlists
------------------------------

Rejection against D-to-Q delay
    On J0.56-0.9 the fast corner rejects twice the 200 ps that the specification asks, while
    dq_ps at the slow corner is within 12% of its 2000 ps. I3's pmos at the least length brings
    the rejected positive pulse to 221 ps at the fast corner (10% over the row, as for
    isf_setfilt_1) and dq_ps at the slow corner to 1519 ps (24% under). A shorter I3 nmos would
    take the negative pulse down too, but R then no longer restores a stored 1 (L0.3-0.15).

R's nmos
    With I3's pmos at the least length, R's nmos stack doesn't restore a stored 0 at 0.15 um
    (M0.13-0.15) and takes 2.2 ns at 0.3 um (M0.13-0.3). At 0.45 um it takes 420 ps and costs
    0.3 fJ per GATE edge more than at 0.15 um, since its clocked device loads ckbc.

Bypass
    Without its feedback pair, S still rejects 84% of the clean width at the fast corner, because
    its input stacks are long. The chosen cell rejects 221 ps, and 185 ps without the pair.

Chosen cell
-----------

The cell is M0.13-0.45.

=============== ============================ ============= =============
stage           devices                      nmos          pmos
=============== ============================ ============= =============
clock inverters XCK1N to XCKCP               0.15/0.13     0.15/0.13
N1, N2, N3      XN1N to XN3P                 0.15/0.13     0.15/0.13
TG1, TG2, TG3   XTG1N to XTG3P               0.15/0.13     0.15/0.13
I1, I4          XI1N, XI1P, XI4N, XI4P       0.15/0.13     0.15/0.13
I2, I5, I6      data and clocked devices     0.15/0.13     0.15/0.13
I3              XI3N, XI3P                   0.15/0.6      0.15/0.13
S, stacks       XS1N, XS2N, XS1P, XS2P       0.15/0.5      0.15/0.2
S, feedback     XSFN, XSFP                   0.15/0.9      0.15/0.9
C-element       XC1N to XCCP                 0.45/0.13     0.8/0.13
R               XR1N to XRCP                 0.45/0.13     0.6/0.13
output          XON, XOP                     0.56/0.13     0.84/0.13
=============== ============================ ============= =============

The layout is one row of 56 sites (26.88 um, 101.61 um2), 3.3 times sg13g2_dlhq_1 (17 sites,
30.84 um2), so the stretch row latch_area (twice dlhq_1) is missed. In order from the left it
holds part 1, part 2, R, the ckbc inverter, the C-element, S, the feedback pair, the output
inverter and part 3 mirrored. D and GATE reach their gates on poly routes beside the rails, and
the nets that cross other blocks (int1 to int6, the clock nets, sn and sp) run on Metal2 lanes
under the LEF's obstructions, at least 0.5 um from the cell's sides. Pins D and GATE are at the
left edge and Q between the output inverter and part 3.

The figures below come from the ``signoff run signoff/isf.toml`` of the clean-clone CI run of
commit 450dc72, on the extracted netlist. The bypass and keeper rows come from the same run's
faults check.

================ ======== ===================== ============== ============== ============== ===============
corner           dq_ps    transparent_energy_fj gate_energy_fj reject_rise_ps reject_fall_ps edge_capture_ps
================ ======== ===================== ============== ============== ============== ===============
typ_1p20V_25C    850.06   33.861                10.510         341.6          731.9          165.5
slow_1p08V_125C  1518.75  26.134                9.003          630.2          1335.0         241.3
fast_1p32V_m40C  548.69   51.136                12.702         220.8          457.0          125.3
bypass, typ      716.17   30.350                10.489         265.2          602.5          165.9
bypass, slow     1277.83  23.415                8.974          482.9          1104.1         240.8
bypass, fast     461.15   46.478                12.685         174.3          373.6          125.6
keeper, typ      865.84   107.083               60.403         360.9          732.0          162.2
================ ======== ===================== ============== ============== ============== ===============

latch_reject and latch_dq hold at every corner, and the bypass fails latch_reject at the fast
corner (174.3 ps), which the faults check reports as caught. Both energy rows are missed, so
the unclocked-keeper fault, which draws 107.1 fJ, can't turn its row from pass to fail. Both
rows and the fault stay in signoff/pending.

With part 3 forced wrong Q moves by at most 5.3% of the supply, R restores part 3 within 420 ps,
and a 1000 fC strike on int3 moves Q by at most 0.6% (extracted table above). The strike bench
over every net is not built yet.

Energy against the specification
--------------------------------

The specification's energy limits were set from schematic netlists (the kit's latch at about
7 fJ per GATE edge). On schematics the chosen cell meets both (22.44 and 3.80 fJ at the typical corner). The
extracted cell draws 33.86 and 10.51 fJ, and the same extracted netlist with its wiring
capacitors removed draws 19.07 and 3.22 fJ (benches/latch.py ``transparent()`` on the netlist
without its Cw lines, a run made once on 2026-12-20 and not a committed script). The wiring is
therefore the difference. The four clock nets carry 8.2 fF of wiring together, and int1 to int6
and qi carry 19.7 fF.

The latch's structure sets that wiring. The C-element needs int2 from part 1 and int5 from part 2,
R needs int1 and int4, and S joins int3 from part 3 and R to qi at the C-element, so in one row
some of these nets always cross a whole part. Besides the kept layout, six placements were drawn
and extracted on J0.56-0.9 while the layout was worked, in scratch copies that are not in the
repository. The first (57 sites, every long net on Metal2) drew 41.1 fJ per D edge and 16.4 fJ
per GATE edge. None drew less per D edge than the kept one (33.80 fJ on J0.56-0.9). The best
for GATE edges drew 8.77 fJ per GATE edge but 34.10 fJ per D edge and 1084 ps of dq_ps, and was
not kept. A scratch copy of the kept layout with R and the C-element swapped drew 34.23 and
10.22 fJ on the chosen sizes.

Kit comparison
--------------

The kit's latch was run on the same bench by ``python3 study/latch_study.py --kit`` on
2026-12-20. It has no filter, so it rejects no pulse that the bench can draw.

========================== ================= ===============
figure                     isf_dlhq_rh_1     sg13g2_dlhq_1
========================== ================= ===============
dq_ps, typ / slow / fast   850 / 1519 / 549  211 / 318 / 144
reject_ps, fast            220.8             <167
transparent_energy_fj, typ 33.86             20.72
gate_energy_fj, typ        10.51             10.12
edge_capture_ps, typ       165.5             109
boundary area (um2)        101.61            30.84
========================== ================= ===============
