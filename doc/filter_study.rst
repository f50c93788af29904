Transient filter study
======================

isf_setfilt_1 is part 3 of the hardened latch without its transmission gate and keeper. An input
inverter drives d3, the weak long-channel inverter I3 charges int3 slowly, the Schmitt trigger S
switches qi once int3 crosses its far threshold, and an output inverter with the output stage of
sg13g2_buf_1 (n 0.74/0.13, p 1.12/0.13 um) drives X. The four inversions make X equal to A. A
pulse on A that ends before int3 reaches the far threshold of S leaves qi and X where they were.

========= ==================================================================================
pin       function
========= ==================================================================================
A         input
X         output, equal to A after the filter delay
VDD, VSS  rails on Metal1, with the well and substrate ties under them
========= ==================================================================================

Bench
-----

benches/setfilt.py runs the delay bench's two edges on the cell (delay_ps and energy_fj, as in
doc/delay_study.rst) and then searches the widest rejected pulse of each polarity. A pulse has
the bench's edges (0.1 ns from 20% to 80%) and its width is taken between the 50% points, so the
narrowest pulse that it can draw is one full edge, 166.7 ps. X carries 5 fF.

=============== ====================================================================================
figure          definition
=============== ====================================================================================
reject_rise_ps  widest positive pulse on A that moves X by less than half the supply, through the
                pulse and 4 ns after it
reject_fall_ps  the same for a negative pulse
reject_ps       the smaller of the two
reject_quiet_ps the smaller of the same two searches judged at 10% of the supply
=============== ====================================================================================

Each search doubles its bracket from 250 ps until a pulse passes, up to 16 ns, and then halves it
to 2 ps. It fails when the narrowest pulse already passes or when every pulse up to 16 ns is
rejected, and any failed run fails the bench. The specification holds reject_ps to at least
200 ps at every corner (setfilt_reject) and energy_fj to at most 15 fJ at the typical corner
(setfilt_energy). The project adds its own row setfilt_quiet, which holds reject_quiet_ps to at
least 200 ps at every corner, so that a rejected pulse leaves no runt on X (design review F1).

Method
------

Candidates are kept as data in study/filter_study.py. Each is simulated as a schematic netlist
twice, once as drawn and once without the feedback pair of S (the same change as the planted
fault tests/faults/setfilt_schmitt_bypass.patch), with the rejected widths at the fast corner,
which binds them, and delay and energy at the typical corner. The input stage is n 0.15/0.13
and p 0.15/0.13 um and the output stage that of sg13g2_buf_1 throughout. ``--extracted`` draws
each candidate with layout/filter.py, extracts it with ``signoff extract`` in a project folder of
its own and runs the same figures on the extracted netlist.

Sizes are W/L in um. weak is I3, stack is each of the four input-stack devices of S, and feedback
is the nmos from sn to VDD and the pmos from sp to VSS, both gated by qi. rise and fall are
reject_rise_ps and reject_fall_ps, and rise10 and fall10 the same judged at 10% of the supply.
"<167" marks a filter that passes the narrowest pulse.

Schematic candidates
--------------------

The table was made on 2026-12-19 by ``python3 study/filter_study.py --jobs 5``, which ran the
74 candidates as drawn and without their feedback pair (rows marked bypass), 148 simulations in
all.

=========  =======================  =======================  =======================  ====  ====  ======  ======  ========  =========
name       weak                     stack                    feedback                 rise  fall  rise10  fall10  delay_ps  energy_fj
=========  =======================  =======================  =======================  ====  ====  ======  ======  ========  =========
A1         n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  227   181   219     172     702.1     14.35
A1-bypass  n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  202   167   193     <167    607.5     9.99
A2         n 0.15/2.5 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  271   199   266     190     868.9     15.91
A2-bypass  n 0.15/2.5 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  242   184   232     174     753.7     10.93
A3         n 0.15/3 p 0.15/1        n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  291   212   283     202     974.6     16.93
A3-bypass  n 0.15/3 p 0.15/1        n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  260   193   249     184     846.4     11.67
B1         n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/0.3 p 0.15/0.3    227   178   219     169     679.9     12.98
B1-bypass  n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/0.3 p 0.15/0.3    202   167   193     <167    607.5     9.99
B2         n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    225   180   216     169     672.8     12.15
B2-bypass  n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    202   167   193     <167    607.5     9.99
B3         n 0.15/1.5 p 0.15/0.6    n 0.15/0.3 p 0.15/0.3    n 0.15/0.3 p 0.15/0.3    285   365   270     303     858.5     14.59
B3-bypass  n 0.15/1.5 p 0.15/0.6    n 0.15/0.3 p 0.15/0.3    n 0.15/0.3 p 0.15/0.3    236   285   220     245     721.6     10.55
B4         n 0.15/1 p 0.15/0.4      n 0.15/0.3 p 0.15/0.3    n 0.15/0.3 p 0.15/0.3    224   375   206     311     694.6     13.01
B4-bypass  n 0.15/1 p 0.15/0.4      n 0.15/0.3 p 0.15/0.3    n 0.15/0.3 p 0.15/0.3    177   287   <167    230     578.5     9.53
B5         n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.5    n 0.15/0.5 p 0.15/0.5    330   646   305     551     1034.9    15.60
B5-bypass  n 0.15/1 p 0.15/0.4      n 0.15/0.5 p 0.15/0.5    n 0.15/0.5 p 0.15/0.5    250   480   229     391     831.7     11.48
B6         n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.5    n 0.15/0.5 p 0.15/0.5    283   635   258     541     926.7     14.58
B6-bypass  n 0.15/0.6 p 0.15/0.3    n 0.15/0.5 p 0.15/0.5    n 0.15/0.5 p 0.15/0.5    211   473   189     383     734.8     10.74
B7         n 0.15/1.5 p 0.15/0.6    n 0.15/0.3 p 0.15/0.3    n 0.15/0.6 p 0.15/0.6    275   348   260     291     831.3     13.41
B7-bypass  n 0.15/1.5 p 0.15/0.6    n 0.15/0.3 p 0.15/0.3    n 0.15/0.6 p 0.15/0.6    236   285   220     245     721.6     10.55
B8         n 0.15/1 p 0.15/0.4      n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        207   352   189     283     671.3     11.63
B8-bypass  n 0.15/1 p 0.15/0.4      n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        177   287   <167    230     578.5     9.53
B9         n 0.15/2 p 0.15/0.6      n 0.15/0.2 p 0.15/0.2    n 0.15/0.4 p 0.15/0.4    227   262   219     232     755.3     13.31
B9-bypass  n 0.15/2 p 0.15/0.6      n 0.15/0.2 p 0.15/0.2    n 0.15/0.4 p 0.15/0.4    201   230   191     206     667.2     10.42
C1         n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        207   342   188     273     641.0     11.30
C1-bypass  n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        176   277   <167    220     550.1     9.22
C2         n 0.15/0.7 p 0.15/0.45   n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        223   332   201     266     642.2     11.24
C2-bypass  n 0.15/0.7 p 0.15/0.45   n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        188   270   171     211     550.4     9.12
C3         n 0.15/0.8 p 0.15/0.45   n 0.15/0.25 p 0.15/0.25  n 0.15/0.8 p 0.15/0.8    202   275   184     221     581.3     10.89
C3-bypass  n 0.15/0.8 p 0.15/0.45   n 0.15/0.25 p 0.15/0.25  n 0.15/0.8 p 0.15/0.8    169   225   <167    178     504.1     8.83
C4         n 0.15/0.6 p 0.15/0.4    n 0.15/0.4 p 0.15/0.4    n 0.15/1 p 0.15/1        254   451   228     369     763.5     12.29
C4-bypass  n 0.15/0.6 p 0.15/0.4    n 0.15/0.4 p 0.15/0.4    n 0.15/1 p 0.15/1        211   363   190     291     643.7     9.86
C5         n 0.15/1.2 p 0.15/0.5    n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.15/1        191   230   177     191     582.3     10.92
C5-bypass  n 0.15/1.2 p 0.15/0.5    n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.15/1        <167  193   <167    <167    511.2     9.07
C6         n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.3    n 0.15/1.5 p 0.15/1.5    204   350   182     275     650.7     11.24
C6-bypass  n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.3    n 0.15/1.5 p 0.15/1.5    176   277   <167    220     550.1     9.22
C7         n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.3    n 0.15/0.6 p 0.15/1      216   330   197     266     639.2     11.62
C7-bypass  n 0.15/0.8 p 0.15/0.4    n 0.15/0.3 p 0.15/0.3    n 0.15/0.6 p 0.15/1      176   277   <167    220     550.1     9.22
C8         n 0.15/0.9 p 0.15/0.5    n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        238   334   217     268     688.9     11.67
C8-bypass  n 0.15/0.9 p 0.15/0.5    n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        202   268   185     214     593.3     9.49
D1         n 0.15/0.5 p 0.15/0.5    n 0.15/0.3 p 0.15/0.3    n 0.15/0.6 p 0.15/1      249   309   225     246     627.8     11.39
D1-bypass  n 0.15/0.5 p 0.15/0.5    n 0.15/0.3 p 0.15/0.3    n 0.15/0.6 p 0.15/1      199   258   178     202     536.9     8.88
D2         n 0.15/0.55 p 0.15/0.5   n 0.15/0.3 p 0.15/0.3    n 0.15/0.4 p 0.15/1      258   305   236     242     638.5     11.87
D2-bypass  n 0.15/0.55 p 0.15/0.5   n 0.15/0.3 p 0.15/0.3    n 0.15/0.4 p 0.15/1      199   260   180     203     543.5     8.95
D3         n 0.15/0.5 p 0.15/0.45   n 0.15/0.3 p 0.15/0.3    n 0.15/0.3 p 0.15/1.5    252   301   229     236     622.5     11.98
D3-bypass  n 0.15/0.5 p 0.15/0.45   n 0.15/0.3 p 0.15/0.3    n 0.15/0.3 p 0.15/1.5    186   264   167     206     523.7     8.82
D4         n 0.15/0.6 p 0.15/0.5    n 0.15/0.25 p 0.15/0.25  n 0.15/0.4 p 0.15/1      229   252   208     199     570.5     11.23
D4-bypass  n 0.15/0.6 p 0.15/0.5    n 0.15/0.25 p 0.15/0.25  n 0.15/0.4 p 0.15/1      180   216   <167    168     490.0     8.58
D5         n 0.15/0.45 p 0.15/0.45  n 0.15/0.35 p 0.15/0.35  n 0.15/0.5 p 0.15/1      266   365   241     293     682.2     12.07
D5-bypass  n 0.15/0.45 p 0.15/0.45  n 0.15/0.35 p 0.15/0.35  n 0.15/0.5 p 0.15/1      206   307   184     242     577.2     9.21
D6         n 0.15/0.5 p 0.15/0.5    n 0.15/0.3 p 0.15/0.3    n 0.15/0.13 p 0.15/1     275   299   254     237     639.4     12.46
D6-bypass  n 0.15/0.5 p 0.15/0.5    n 0.15/0.3 p 0.15/0.3    n 0.15/0.13 p 0.15/1     199   258   178     202     536.9     8.88
D7         n 0.15/0.4 p 0.15/0.6    n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        266   307   238     245     644.4     11.07
D7-bypass  n 0.15/0.4 p 0.15/0.6    n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        221   247   199     191     549.6     8.85
D8         n 0.15/0.5 p 0.15/0.55   n 0.15/0.25 p 0.15/0.25  n 0.15/0.3 p 0.15/1      250   243   227     190     574.2     11.48
D8-bypass  n 0.15/0.5 p 0.15/0.55   n 0.15/0.25 p 0.15/0.25  n 0.15/0.3 p 0.15/1      189   210   171     <167    489.2     8.49
E1         n 0.15/0.35 p 0.15/0.5   n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        236   314   211     252     608.1     10.79
E1-bypass  n 0.15/0.35 p 0.15/0.5   n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        198   256   176     199     517.7     8.65
E2         n 0.15/0.4 p 0.15/0.5    n 0.15/0.25 p 0.15/0.25  n 0.15/1 p 0.15/1        212   262   189     206     542.1     10.24
E2-bypass  n 0.15/0.4 p 0.15/0.5    n 0.15/0.25 p 0.15/0.25  n 0.15/1 p 0.15/1        177   212   <167    <167    464.5     8.28
E3         n 0.15/0.3 p 0.15/0.45   n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        221   318   195     254     587.1     10.61
E3-bypass  n 0.15/0.3 p 0.15/0.45   n 0.15/0.3 p 0.15/0.3    n 0.15/1 p 0.15/1        185   260   <167    202     499.0     8.52
E4         n 0.15/0.35 p 0.15/0.55  n 0.15/0.25 p 0.15/0.25  n 0.15/0.8 p 0.15/1      229   250   204     198     548.0     10.38
E4-bypass  n 0.15/0.35 p 0.15/0.55  n 0.15/0.25 p 0.15/0.25  n 0.15/0.8 p 0.15/1      188   207   167     <167    470.3     8.27
E5         n 0.15/0.4 p 0.15/0.55   n 0.15/0.25 p 0.15/0.25  n 0.15/1.5 p 0.15/1.5    223   264   195     204     565.2     10.27
E5-bypass  n 0.15/0.4 p 0.15/0.55   n 0.15/0.25 p 0.15/0.25  n 0.15/1.5 p 0.15/1.5    189   208   168     <167    476.4     8.34
E6         n 0.15/0.45 p 0.15/0.65  n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.15/1        223   193   199     <167    514.2     9.99
E6-bypass  n 0.15/0.45 p 0.15/0.65  n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.15/1        186   <167  167     <167    443.9     8.10
E7         n 0.15/0.3 p 0.15/0.4    n 0.15/0.35 p 0.15/0.35  n 0.15/1 p 0.15/1        229   379   203     307     645.3     11.15
E7-bypass  n 0.15/0.3 p 0.15/0.4    n 0.15/0.35 p 0.15/0.35  n 0.15/1 p 0.15/1        190   309   169     243     544.7     8.93
E8         n 0.15/0.35 p 0.15/0.5   n 0.15/0.3 p 0.15/0.3    n 0.15/2 p 0.15/2        230   332   199     258     631.2     10.80
E8-bypass  n 0.15/0.35 p 0.15/0.5   n 0.15/0.3 p 0.15/0.3    n 0.15/2 p 0.15/2        198   256   176     199     517.7     8.65
F1         n 0.15/0.3 p 0.15/0.55   n 0.15/0.25 p 0.15/0.25  n 0.15/1 p 0.15/1        224   254   199     201     542.9     10.18
F1-bypass  n 0.15/0.3 p 0.15/0.55   n 0.15/0.25 p 0.15/0.25  n 0.15/1 p 0.15/1        188   207   167     <167    464.4     8.19
F2         n 0.15/0.35 p 0.15/0.6   n 0.15/0.22 p 0.15/0.22  n 0.15/1 p 0.15/1        221   219   197     171     518.4     9.99
F2-bypass  n 0.15/0.35 p 0.15/0.6   n 0.15/0.22 p 0.15/0.22  n 0.15/1 p 0.15/1        185   177   <167    <167    445.4     8.07
F3         n 0.15/0.4 p 0.15/0.7    n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.15/1        234   189   208     <167    520.2     10.01
F3-bypass  n 0.15/0.4 p 0.15/0.7    n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.15/1        195   <167  174     <167    448.6     8.09
F4         n 0.15/0.5 p 0.15/0.8    n 0.15/0.15 p 0.15/0.15  n 0.15/1 p 0.15/1        224   <167  201     <167    476.9     9.74
F4-bypass  n 0.15/0.5 p 0.15/0.8    n 0.15/0.15 p 0.15/0.15  n 0.15/1 p 0.15/1        186   <167  167     <167    414.7     7.94
F5         n 0.15/0.6 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        246   <167  220     <167    499.5     9.98
F5-bypass  n 0.15/0.6 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        202   <167  181     <167    436.6     8.16
F6         n 0.15/0.35 p 0.15/0.6   n 0.15/0.2 p 0.15/0.2    n 0.15/0.6 p 0.15/1      219   189   195     <167    487.7     10.07
F6-bypass  n 0.15/0.35 p 0.15/0.6   n 0.15/0.2 p 0.15/0.2    n 0.15/0.6 p 0.15/1      176   <167  <167    <167    420.7     7.90
F7         n 0.15/0.4 p 0.15/0.65   n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.15/0.6      220   197   197     <167    505.9     9.92
F7-bypass  n 0.15/0.4 p 0.15/0.65   n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.15/0.6      185   <167  <167    <167    437.6     8.03
F8         n 0.15/0.45 p 0.15/0.75  n 0.15/0.18 p 0.15/0.18  n 0.15/1 p 0.15/1        233   <167  208     <167    508.1     9.94
F8-bypass  n 0.15/0.45 p 0.15/0.75  n 0.15/0.18 p 0.15/0.18  n 0.15/1 p 0.15/1        194   <167  173     <167    439.6     8.06
G1         n 0.15/2.5 p 0.15/1      n 0.3/0.13 p 0.3/0.13    n 0.15/0.6 p 0.15/0.6    410   279   396     266     1019.3    15.78
G1-bypass  n 0.15/2.5 p 0.15/1      n 0.3/0.13 p 0.3/0.13    n 0.15/0.6 p 0.15/0.6    352   252   336     240     908.9     12.24
G2         n 0.15/2 p 0.15/0.8      n 0.3/0.13 p 0.3/0.13    n 0.15/0.6 p 0.15/0.6    342   245   328     230     823.3     14.47
G2-bypass  n 0.15/2 p 0.15/0.8      n 0.3/0.13 p 0.3/0.13    n 0.15/0.6 p 0.15/0.6    291   219   277     207     730.8     11.24
G3         n 0.15/1.5 p 0.15/0.6    n 0.5/0.13 p 0.5/0.13    n 0.15/0.4 p 0.15/0.4    369   258   355     245     733.0     16.22
G3-bypass  n 0.15/1.5 p 0.15/0.6    n 0.5/0.13 p 0.5/0.13    n 0.15/0.4 p 0.15/0.4    307   230   291     217     642.9     11.67
G4         n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    225   180   216     169     672.8     12.15
G4-bypass  n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    202   167   193     <167    607.5     9.99
G5         n 0.15/3 p 0.15/1.2      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    318   214   307     203     1003.2    14.48
G5-bypass  n 0.15/3 p 0.15/1.2      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    281   197   268     189     913.6     11.86
G6         n 0.15/1.5 p 0.15/0.6    n 0.3/0.2 p 0.3/0.2      n 0.15/0.6 p 0.15/0.6    320   277   307     258     752.8     14.34
G6-bypass  n 0.15/1.5 p 0.15/0.6    n 0.3/0.2 p 0.3/0.2      n 0.15/0.6 p 0.15/0.6    271   246   258     228     665.7     11.04
H1         n 0.15/2 p 0.15/1        n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/0.13     252   186   240     177     756.8     13.29
H1-bypass  n 0.15/2 p 0.15/1        n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/0.13     225   169   215     <167    663.1     10.19
H2         n 0.15/1.5 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/0.13     242   <167  227     <167    659.6     12.28
H2-bypass  n 0.15/1.5 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/0.13     212   <167  198     <167    576.3     9.45
H3         n 0.15/1.5 p 0.15/0.9    n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.3/0.13    230   <167  217     <167    639.4     12.70
H3-bypass  n 0.15/1.5 p 0.15/0.9    n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.3/0.13    201   <167  188     <167    551.7     9.35
H4         n 0.15/2 p 0.15/0.9      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.13   240   184   229     174     726.2     13.46
H4-bypass  n 0.15/2 p 0.15/0.9      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.13   214   168   204     <167    635.5     10.09
H5         n 0.15/1.2 p 0.15/1      n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.3/0.13      297   216   275     189     784.2     13.46
H5-bypass  n 0.15/1.2 p 0.15/1      n 0.15/0.2 p 0.15/0.2    n 0.15/1 p 0.3/0.13      258   168   238     <167    641.8     9.62
H6         n 0.15/1.8 p 0.15/0.8    n 0.2/0.13 p 0.2/0.13    n 0.15/0.6 p 0.15/0.13   264   199   252     189     742.0     14.06
H6-bypass  n 0.15/1.8 p 0.15/0.8    n 0.2/0.13 p 0.2/0.13    n 0.15/0.6 p 0.15/0.13   229   176   217     168     637.1     10.16
H7         n 0.15/2.5 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        271   201   262     189     830.5     12.88
H7-bypass  n 0.15/2.5 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        242   184   232     174     753.7     10.93
J1         n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        225   181   215     171     674.1     11.80
J1-bypass  n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        202   167   193     <167    607.5     9.99
J2         n 0.15/1.8 p 0.15/0.7    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        204   174   194     <167    610.0     11.34
J2-bypass  n 0.15/1.8 p 0.15/0.7    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        182   <167  173     <167    547.9     9.59
J3         n 0.15/1.6 p 0.15/0.65   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        191   <167  181     <167    563.2     10.95
J3-bypass  n 0.15/1.6 p 0.15/0.65   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        169   <167  <167    <167    504.1     9.24
J4         n 0.15/1.5 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    181   <167  172     <167    531.0     10.99
J4-bypass  n 0.15/1.5 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    <167  <167  <167    <167    476.6     9.05
J5         n 0.15/2 p 0.15/0.7      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        210   182   201     169     643.0     11.66
J5-bypass  n 0.15/2 p 0.15/0.7      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        189   <167  181     <167    579.3     9.89
J6         n 0.15/1.7 p 0.15/0.75   n 0.15/0.13 p 0.15/0.13  n 0.15/1.5 p 0.15/1.5    211   172   198     <167    614.1     11.20
J6-bypass  n 0.15/1.7 p 0.15/0.75   n 0.15/0.13 p 0.15/0.13  n 0.15/1.5 p 0.15/1.5    185   <167  176     <167    545.6     9.49
J7         n 0.15/1.2 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        <167  <167  <167    <167    462.4     10.10
J7-bypass  n 0.15/1.2 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        <167  <167  <167    <167    410.4     8.50
J8         n 0.15/1.4 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        180   <167  169     <167    518.4     10.57
J8-bypass  n 0.15/1.4 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        <167  <167  <167    <167    462.2     8.90
K1         n 0.15/1.6 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        174   168   <167    <167    534.3     10.81
K1-bypass  n 0.15/1.6 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        <167  <167  <167    <167    478.1     9.15
K2         n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        176   173   168     <167    549.4     10.97
K2-bypass  n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        <167  <167  <167    <167    492.4     9.30
K3         n 0.15/1.7 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        185   172   176     <167    564.3     11.04
K3-bypass  n 0.15/1.7 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        <167  <167  <167    <167    505.8     9.35
K4         n 0.15/1.6 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    174   167   167     <167    531.7     11.06
K4-bypass  n 0.15/1.6 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    <167  <167  <167    <167    478.1     9.15
K5         n 0.15/1.5 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.4 p 0.15/0.4    173   <167  <167    <167    518.1     11.24
K5-bypass  n 0.15/1.5 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.4 p 0.15/0.4    <167  <167  <167    <167    463.9     9.00
K6         n 0.15/1.5 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  174   <167  167     <167    537.6     12.65
K6-bypass  n 0.15/1.5 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  <167  <167  <167    <167    463.9     9.00
K7         n 0.15/1.65 p 0.15/0.6   n 0.15/0.13 p 0.15/0.13  n 0.15/2 p 0.15/2        185   174   173     <167    569.4     11.00
K7-bypass  n 0.15/1.65 p 0.15/0.6   n 0.15/0.13 p 0.15/0.13  n 0.15/2 p 0.15/2        <167  <167  <167    <167    498.5     9.27
K8         n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.9 p 0.15/0.9    176   172   168     <167    548.4     11.00
K8-bypass  n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.9 p 0.15/0.9    <167  <167  <167    <167    492.4     9.30
K9         n 0.15/1.75 p 0.15/0.55  n 0.15/0.13 p 0.15/0.13  n 0.15/0.8 p 0.15/0.8    177   174   169     <167    555.2     11.13
K9-bypass  n 0.15/1.75 p 0.15/0.55  n 0.15/0.13 p 0.15/0.13  n 0.15/0.8 p 0.15/0.8    <167  <167  <167    <167    499.7     9.38
=========  =======================  =======================  =======================  ====  ====  ======  ======  ========  =========

Extracted candidates
--------------------

The table was made on 2026-12-19 by ``python3 study/filter_study.py --jobs 5 --extracted G5 H4
H7 J1 J2 J3 J4 J5 J6 J7 J8 K1 K2 K3 K4 K5 K6 K7 K8 K9``.

====  =======================  =======================  =======================  ====  ====  ======  ======  ========  =========
name  weak                     stack                    feedback                 rise  fall  rise10  fall10  delay_ps  energy_fj
====  =======================  =======================  =======================  ====  ====  ======  ======  ========  =========
G5    n 0.15/3 p 0.15/1.2      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    445   309   434     297     1297.6    17.76
H4    n 0.15/2 p 0.15/0.9      n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.13   324   240   314     232     915.4     16.08
H7    n 0.15/2.5 p 0.15/1      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        371   275   359     264     1064.2    15.73
J1    n 0.15/2 p 0.15/0.8      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        305   238   291     227     854.5     14.37
J2    n 0.15/1.8 p 0.15/0.7    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        273   224   262     212     769.5     13.84
J3    n 0.15/1.6 p 0.15/0.65   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        254   208   242     198     706.2     13.27
J4    n 0.15/1.5 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    240   199   229     189     661.2     13.20
J5    n 0.15/2 p 0.15/0.7      n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        279   240   270     227     814.0     14.20
J6    n 0.15/1.7 p 0.15/0.75   n 0.15/0.13 p 0.15/0.13  n 0.15/1.5 p 0.15/1.5    283   219   268     207     776.7     13.75
J7    n 0.15/1.2 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        206   181   195     169     572.9     12.30
J8    n 0.15/1.4 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        236   194   224     184     646.8     12.83
K1    n 0.15/1.6 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        229   212   219     198     668.4     13.10
K2    n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        232   220   223     206     689.8     13.40
K3    n 0.15/1.7 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13  n 0.15/1 p 0.15/1        245   219   234     206     709.2     13.48
K4    n 0.15/1.6 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.6 p 0.15/0.6    229   208   221     197     663.5     13.40
K5    n 0.15/1.5 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.4 p 0.15/0.4    228   199   219     188     643.2     13.49
K6    n 0.15/1.5 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.13 p 0.15/0.13  229   202   223     193     663.0     14.90
K7    n 0.15/1.65 p 0.15/0.6   n 0.15/0.13 p 0.15/0.13  n 0.15/2 p 0.15/2        246   224   233     207     720.6     13.61
K8    n 0.15/1.7 p 0.15/0.55   n 0.15/0.13 p 0.15/0.13  n 0.15/0.9 p 0.15/0.9    232   219   223     206     687.1     13.33
K9    n 0.15/1.75 p 0.15/0.55  n 0.15/0.13 p 0.15/0.13  n 0.15/0.8 p 0.15/0.8    233   223   224     208     695.9     13.48
====  =======================  =======================  =======================  ====  ====  ======  ======  ========  =========

Findings
--------

Weak I3 or weak S
    The least energy on schematics came from a short I3 and a weak S with long stacks (F2,
    9.99 fJ at 221 and 219 ps). There int3 crosses the far threshold of S about 130 ps after the
    edge on A, and the rest of the rejection comes from qi, which S slews slowly into the gates
    of the output stage. That family went to a design review before it was drawn
    (doc/design_review.rst, review of the filter's rejection mechanism) and dropped. It lets
    runts of up to half the supply through for pulses in a band about 90 ps wide around its
    rejected width, and its strong I3 would defeat the latch's restore path R. The cell is sized
    as the plan has it, with int3's ramp setting the rejection, which leaves a band of about
    13 ps between the two criteria.

Feedback pair
    A weak feedback pair saves energy at almost the same rejection, because the fight between
    the feedback device and the first stack device lasts as long as int3 takes to cross the
    threshold. On schematics a feedback length of 0.6 um saves 2.2 fJ against 0.13 um (B2 against
    A1), and on extracted netlists lengths from 0.8 to 2.0 um lie within 0.3 fJ (K2, K7, K8, K9),
    while 0.13 um costs 1.4 fJ more (K6 against K5).

Balance of I3
    The nmos of I3 conducts about four times as much as a pmos of the same size, so its length is
    about three times the pmos length when the two polarities are balanced. The gates of I3 are
    the largest load on d3 and cost the most energy, so neither polarity is made wider than the
    row needs.

Extraction
    The extracted cells reject 30% to 45% more than their schematics and draw 2.3 to 3.3 fJ more
    (K8 from 176 and 172 ps and 11.00 fJ to 232 and 219 ps and 13.33 fJ, G5 from 318 and 214 ps
    and 14.48 fJ to 445 and 309 ps and 17.76 fJ). Extraction adds the drawn junctions and
    5.0 fF of wiring capacitance to the chosen cell (signoff's wiring_fF figure), 5.1 fF with
    the redrawn X (the sum of the capacitors of the netlist extracted at commit 6518929). I3 was
    therefore shortened on extracted netlists (candidates J and K).

Bypass
    Without its feedback pair S still rejects about 90% of the clean width at the fast corner,
    because its hysteresis (0.17 V at the typical corner, from the DC sweeps of the hand
    calculation below) is small against a ramp of the whole supply. The cell sits
    close enough to the row for the bypass to fail it.

Chosen cell
-----------

The cell is K8: I3 n 0.15/1.7 and p 0.15/0.55, each input-stack device of S n 0.15/0.13 and
p 0.15/0.13, and the feedback pair n 0.15/0.9 and p 0.15/0.9. K1 draws 0.23 fJ less but moves X
by more than 10% of the supply for negative pulses from 198 ps at the fast corner, and K2 rejects
the same as K8 with a feedback length of 1.0 um, which needs an eighteenth site.

=========== ======================= ========= =========
stage       devices                 nmos      pmos
=========== ======================= ========= =========
input       XNI, XPI                0.15/0.13 0.15/0.13
I3          XN3, XP3                0.15/1.7  0.15/0.55
S, stack    XNS1, XNS2, XPS1, XPS2  0.15/0.13 0.15/0.13
S, feedback XNSF, XPSF              0.15/0.9  0.15/0.9
output      XNO, XPO                0.74/0.13 1.12/0.13
=========== ======================= ========= =========

The layout has 17 sites (8.16 um, 30.84 um2). Its input pin starts 0.235 um from the left edge
and its output pin ends 0.235 um from the right edge, and each pin holds the Metal1 pad of a
Via1, so a Via1 anywhere on a pin keeps half a Metal1 space from the neighbouring cell. X was
first drawn too narrow for the pad and has been widened (see Input and output pins).

The figures below come from ``signoff run signoff/isf.toml`` of 2026-12-19 on the extracted
netlist, with the bypass figures from the same run's faults check. X was then as first drawn,
and the figures of the redrawn cell are given in Input and output pins.

=============== ======== ========= ============== ============== ========= ===============
corner          delay_ps energy_fj reject_rise_ps reject_fall_ps reject_ps reject_quiet_ps
=============== ======== ========= ============== ============== ========= ===============
typ_1p20V_25C   687.09   13.327    361.3          341.8          341.8     322.3
slow_1p08V_125C 1224.36  10.624    648.4          636.7          636.7     599.6
fast_1p32V_m40C 446.07   17.044    231.8          218.8          218.8     205.7
bypass, typ     610.33   10.978    322.3          304.7          304.7     285.2
bypass, slow    1084.70  8.760     578.1          564.5          564.5     529.3
bypass, fast    395.95   13.918    205.7          195.3          195.3     186.2
=============== ======== ========= ============== ============== ========= ===============

Every row of the specification holds, and the bypass fails setfilt_reject at the fast corner
(195.3 ps), which signoff's faults check reports as caught. At the typical and slow corners the
bypassed cell still passes, as the review found for both families.

Kit comparison
--------------

The kit's nearest cell is sg13g2_dlygate4sd3_1. study/kit_extracted.py extracts it with
``signoff extract`` from the kit's GDS and CDL in a scratch folder and runs the same benches. The
table was made on 2026-12-19 by ``python3 study/kit_extracted.py --jobs 3``.

=============== =============== ============= ====================
corner          figure          isf_setfilt_1 sg13g2_dlygate4sd3_1
=============== =============== ============= ====================
typ_1p20V_25C   delay_ps        687.09        407.8
typ_1p20V_25C   energy_fj       13.327        21.80
typ_1p20V_25C   reject_ps       341.8         201.8
typ_1p20V_25C   reject_quiet_ps 322.3         191.4
slow_1p08V_125C delay_ps        1224.36       632.3
slow_1p08V_125C energy_fj       10.624        17.25
slow_1p08V_125C reject_ps       636.7         310.5
slow_1p08V_125C reject_quiet_ps 599.6         291.0
fast_1p32V_m40C delay_ps        446.07        284.2
fast_1p32V_m40C energy_fj       17.044        27.54
fast_1p32V_m40C reject_ps       218.8         under 166.7
fast_1p32V_m40C reject_quiet_ps 205.7         under 166.7
=============== =============== ============= ====================

The kit cell rejects 201.8 ps at the typical corner but passes the narrowest positive pulse of
the bench at the fast corner, so it is no filter for the specification. isf_setfilt_1 draws 39%
less energy per transition at the typical corner (38% with the redrawn X, at 13.418 fJ) and
rejects at every corner. It is slower,
because its delay is what rejects, and it costs 17 sites against the kit cell's 9.

Input and output pins
---------------------

The cell was first drawn with X 0.175 um wide (x 7.75 to 7.925 um), inside the 0.235 um pin
margin but too narrow for the Metal1 pad of a Via1 (0.29 by 0.21 um in the tech LEF, with its
long side along x or along y). A via that a router places on such a pin spills its pad off the
pin toward the cell's side, and beside a cell whose Metal1 comes close to the common edge the pad
breaks M1.b. The architecture asks for a pin that takes a Via1 with its Metal1 pad anywhere on
it, with the pad M1.b/2 inside the cell's sides, and the generator now refuses a signal pin that
holds no such pad in either orientation. X therefore grows left over the output gate to 0.29 um
(x 7.635 to 7.925 um, y 0.55 to 3.21 um), 0.235 um from the output source straps. A pad long
across x then fits at x 7.78 um only, and one long across y from x 7.74 to 7.82 um. The input
stage is a plain inverter, and A (x 0.235 to 0.57 um) already took the pad both ways, so A is
unchanged. The cell keeps its 17 sites. Every candidate of this study, and every Schmitt
candidate of Delay cell study (section Schmitt trigger on extracted layouts), draws at the same
width as before the change, and G3, whose 0.5 um stack the generator refuses, is refused
in both (drawn on 2026-12-20 at commit dd75b5c and with the generator as it now is).

The wider X adds 0.11 fF to the supplies in the extracted cell and moves the figures as below.

=============== ======== ======== ========= ========= ========= ========= =============== ===============
corner          delay_ps delay_ps energy_fj energy_fj reject_ps reject_ps reject_quiet_ps reject_quiet_ps
                before   after    before    after     before    after     before          after
=============== ======== ======== ========= ========= ========= ========= =============== ===============
typ_1p20V_25C   687.08   687.88   13.327    13.418    341.8     343.8     322.3           322.3
slow_1p08V_125C 1224.36  1225.73  10.624    10.698    636.7     638.7     599.6           599.6
fast_1p32V_m40C 446.07   446.59   17.044    17.151    218.8     218.8     205.7           205.7
=============== ======== ======== ========= ========= ========= ========= =============== ===============

The before figures were made on 2026-12-20 by ``python3 benches/setfilt.py --cell isf_setfilt_1
--netlist build/extracted/isf_setfilt_1.spice --corner CORNER`` in a scratch copy of commit
dd75b5c, on the netlist that ``make all`` extracted there. The after figures were made on
2026-12-20 by ``.venv/bin/python benches/setfilt.py`` with the same options and ``--dir`` set to
a scratch run folder, on the netlist that ``make all`` extracted at commit 6518929. Every row of
the specification still holds, with reject_quiet_ps, the closest to its row, unchanged at
205.7 ps at the fast corner. The bypass figures were not run again, and signoff was not run for
this section.

Cross-checks
------------

tests/test_setfilt_crosscheck.py compares the bench with a second simulation and with a hand
calculation, on the cell's schematic and on tests/cases/setfilt_asymmetric.spice, which
lengthens the pmos of I3 to 1.5 um so that its positive pulses are rejected twice as wide as its
negative ones. Both run at the typical corner, where the schematic rejects more than the
narrowest pulse.

The second simulation is a deck of its own (tests/cases/setfilt_pulse.sp) with ngspice's pulse
source, whose width is its flat top plus one edge. For both polarities of both netlists, a pulse
3 ps narrower than the bench's width leaves X under half its swing and one 5 ps wider than the
bench's edge moves it past.

The hand calculation takes the time for the input inverter to move d3 by half the supply into
the gates of I3, and adds the charge that int3 needs to reach the far threshold of S over the
current of the conducting device of I3. The charge is the gate capacitance of S's four input
devices times the swing to the threshold, plus half the channel charge of the I3 device that
turns off, which is dumped onto int3 when d3 moves. Oxide capacitance comes from the kit's
oxide thickness, the thresholds of S from two DC sweeps of S with its load, and the currents
from an operating point at the middle of each swing.

============ ======= ============= ============== =====
netlist      sense   bench (ps)    hand (ps)      ratio
============ ======= ============= ============== =====
cell         rise    265.6         310.4          0.86
cell         fall    253.9         199.0          1.28
asymmetric   rise    511.7         751.5          0.68
asymmetric   fall    252.0         322.5          0.78
============ ======= ============= ============== =====

The model leaves out how far I3 conducts while d3 is still moving, so it holds to about a third,
and the test accepts ratios from 0.6 to 1.6. It places the slower sense on the right side for
the asymmetric netlist (rise over 1.5 times fall in both), so a swapped polarity fails it, and the
second simulation pins the width to the bench's resolution, so a factor of 2 fails that.
