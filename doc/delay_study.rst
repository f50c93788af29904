Delay cell study
================

isf_dly200_1 and isf_dly400_1 are hold-fix delay buffers built from four inverting stages:
an input inverter, a weak long-channel stage that charges the small node int2, a restoring
stage and an output inverter, so X follows A. Delay is made from the low current of the weak
stage and not from added capacitance, and the sizing goal is the least energy per transition
within each delay class. The figures below are schematic figures at the typical corner (tt,
1.2 V, 25 C).

Method
------

Every candidate is a schematic netlist of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` devices with
ng=1 and m=1, and with as, ad, ps and pd left unset, so the device model estimates the
diffusion areas. benches/delay.py drives A with a linear ramp of 0.1 ns from 20% to 80%,
loads X with 5 fF and reports two figures.

========= ==================================================================================
figure    definition
========= ==================================================================================
delay_ps  mean of the rising and the falling 50% delay from A to X
energy_fj mean over a rising and a falling edge on A of the energy drawn from VDD and through
          A within 4 ns of the edge, less 5 fF times VDD squared on the rising output
========= ==================================================================================

Leakage is not subtracted. The rising edge starts at 1 ns and the falling edge at 6 ns, each
from a settled state, and the bench fails when X has not reached its rail by the end of a
window.

The candidate list is kept as data in study/delay_study.py. The table below was made on
2026-12-19 by ``python3 study/delay_study.py --jobs 4``, which ran 86 simulations (82
candidates, the two kit cells and the two chosen schematics).

Candidates
----------

Sizes are W/L in um. A weak stage written ``2x`` has two series devices on each side, each
with the size given and one gate column per pair. ``S`` is a 6-transistor Schmitt trigger
with the size of each input-stack device and the widths of the nmos and pmos feedback
devices, whose length is 0.13 um. cols counts gate columns. sites is the width of the cell that
the layout generator draws for the candidate, in sites of 0.48 um: layout/delay.py with stages 1
and 2 and stages 3 and 4 sharing a source, as the chosen cells are drawn, or layout/filter.py for
the Schmitt candidates. B3 has no width because the filter layout holds a weak stage of one device
a side only.

The sites column was computed with the input stage as first drawn, with its contact at the left
edge (see Input and output pins). With the redrawn input stage 47 of the 82 rows take one site
fewer: A1, A2, A4, A6, O1 to O4, R1 to R3, W1, W8, W9, K2 to K5, I1, C1 to C7, D1, D8, E1 to E5,
F4, F8, G1 to G6 and H1 to H6. The other rows, the Schmitt rows among them, keep their counts.
The counts were taken on 2026-12-20 by drawing every candidate with the generator at commit
dd75b5c and as it now is, and the candidates were not simulated again.

====  =======================  ==========================  ======================================  =======================  ====  =====  =========  =========  ========  =========
name  input                    weak                        restoring                               output                   cols  sites  rise (ps)  fall (ps)  delay_ps  energy_fj
====  =======================  ==========================  ======================================  =======================  ====  =====  =========  =========  ========  =========
A1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   4     9      247.5      226.0      236.8     6.89
A2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1 p 0.15/1        n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   4     10     425.6      317.4      371.5     8.10
A3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/2 p 0.15/2        n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   4     12     885.5      561.3      723.4     10.55
A4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     9      241.1      214.7      227.9     5.80
A5    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   5     10     460.3      322.5      391.4     8.28
A6    n 0.15/0.13 p 0.15/0.13  3x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   6     12     726.4      437.8      582.1     9.66
B1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.72/0.13 p 1.1/0.13   6     13     393.7      361.9      377.8     10.36
B2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1 p 0.15/1        S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.72/0.13 p 1.1/0.13   6     14     674.6      483.1      578.9     12.78
B3    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.5 p 0.15/0.5    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.72/0.13 p 1.1/0.13   7            717.6      492.0      604.8     13.04
O1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.64/0.13 p 0.96/0.13  4     9      244.8      220.5      232.6     6.42
O2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     9      242.3      216.0      229.1     5.98
O3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.42/0.13 p 0.64/0.13  4     9      239.2      209.5      224.4     5.23
O4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.32/0.13 p 0.48/0.13  4     9      240.1      205.3      222.7     4.64
R1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.22/0.13 p 0.3/0.13                  n 0.52/0.13 p 0.8/0.13   4     9      285.4      219.1      252.3     6.33
R2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.3/0.13 p 0.45/0.13                  n 0.52/0.13 p 0.8/0.13   4     9      318.8      217.8      268.3     6.87
R3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.22/0.13                 n 0.52/0.13 p 0.8/0.13   4     9      254.8      219.5      237.2     5.96
R4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.2 p 0.15/0.2                   n 0.52/0.13 p 0.8/0.13   4     9      267.2      266.9      267.0     5.98
R5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.3 p 0.15/0.3                   n 0.52/0.13 p 0.8/0.13   4     9      303.9      329.3      316.6     6.25
W1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.4 p 0.15/0.4    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     9      210.3      199.1      204.7     5.56
W2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     9      273.3      231.1      252.2     6.04
W3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.4    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     9      224.0      221.5      222.8     5.84
W4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.4 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     9      257.0      208.0      232.5     5.78
W5    n 0.15/0.13 p 0.15/0.13  1x n 0.2/0.65 p 0.2/0.65    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     9      286.4      248.1      267.2     6.79
W6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.1 p 0.15/1.1    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     10     455.2      325.2      390.2     7.25
W7    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.2 p 0.15/1.2    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     10     495.7      346.5      421.1     7.49
W8    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.3 p 0.15/1.3    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     11     537.7      368.5      453.1     7.73
W9    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.4 p 0.15/1.4    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     11     581.2      391.3      486.2     7.97
K1    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.25 p 0.15/0.25  n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   5     9      253.2      222.4      237.8     5.92
K2    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.3 p 0.15/0.3    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   5     10     290.0      238.0      264.0     6.17
K3    n 0.15/0.13 p 0.15/0.13  3x n 0.15/0.2 p 0.15/0.2    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   6     10     295.2      246.1      270.6     6.25
K4    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.6 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   5     11     539.5      349.8      444.7     7.69
K5    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.65 p 0.15/0.65  n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   5     11     586.5      371.0      478.8     7.94
K6    n 0.15/0.13 p 0.15/0.13  3x n 0.15/0.4 p 0.15/0.4    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   6     11     562.0      357.1      459.5     7.78
S1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.52/0.13 p 0.8/0.13   6     13     281.1      294.5      287.8     8.04
S2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.52/0.13 p 0.8/0.13   6     14     430.9      357.2      394.0     9.46
S3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    S n 0.15/0.13 p 0.15/0.13 fb 0.3 0.3    n 0.52/0.13 p 0.8/0.13   6     13     286.7      308.3      297.5     8.29
S4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    S n 0.3/0.13 p 0.45/0.13 fb 0.15 0.15   n 0.52/0.13 p 0.8/0.13   6     13     396.2      285.3      340.8     11.44
I1    n 0.15/0.13 p 0.22/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     9      242.6      217.4      230.0     5.87
C1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.45 p 0.15/0.45  n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     9      226.7      208.1      217.4     5.86
C2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.4 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     9      234.9      204.9      219.9     5.85
C3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  4     9      202.4      236.8      219.6     5.66
C4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.25 p 0.15/0.25                 n 0.56/0.13 p 0.84/0.13  4     9      216.7      268.2      242.5     5.79
C5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.2 p 0.15/0.2    n 0.15/0.3 p 0.15/0.3                   n 0.56/0.13 p 0.84/0.13  4     9      193.9      282.3      238.1     5.69
C6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.25 p 0.15/0.35  n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  4     9      212.1      234.1      223.1     5.65
C7    n 0.15/0.3 p 0.15/0.3    1x n 0.15/0.35 p 0.15/0.35  n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     9      212.0      248.7      230.3     5.72
C8    n 0.15/0.5 p 0.15/0.5    1x n 0.15/0.25 p 0.15/0.25  n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     9      204.7      277.4      241.1     5.64
D1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.3 p 0.15/1.3    n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     11     539.9      370.2      455.1     7.91
D2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1 p 0.15/1        n 0.15/0.3 p 0.15/0.3                   n 0.56/0.13 p 0.84/0.13  4     10     519.1      439.5      479.3     7.71
D3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.8 p 0.15/0.8    n 0.15/0.4 p 0.15/0.4                   n 0.56/0.13 p 0.84/0.13  4     10     481.4      459.8      470.6     7.52
D4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.8 p 0.15/0.8    n 0.15/0.5 p 0.15/0.5                   n 0.56/0.13 p 0.84/0.13  4     10     533.8      525.8      529.8     7.84
D5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.6 p 0.15/0.6                   n 0.56/0.13 p 0.84/0.13  4     10     475.6      545.8      510.7     7.63
D6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.7 p 0.15/0.9    n 0.15/0.4 p 0.15/0.4                   n 0.56/0.13 p 0.84/0.13  4     10     505.7      447.6      476.6     7.48
D7    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.8 p 0.15/0.8    n 0.15/0.3 p 0.15/0.5                   n 0.56/0.13 p 0.84/0.13  4     10     477.4      497.6      487.5     7.52
D8    n 0.15/0.5 p 0.15/0.5    1x n 0.15/0.8 p 0.15/0.8    n 0.15/0.3 p 0.15/0.3                   n 0.56/0.13 p 0.84/0.13  4     11     481.0      582.9      531.9     7.43
E1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.35   n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  4     9      215.3      239.2      227.3     5.72
E2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.25 p 0.15/0.4   n 0.15/0.2 p 0.15/0.15                  n 0.56/0.13 p 0.84/0.13  4     9      218.4      204.3      211.4     5.66
E3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.4    n 0.15/0.25 p 0.15/0.15                 n 0.56/0.13 p 0.84/0.13  4     9      231.8      212.3      222.1     5.80
E4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.25 p 0.15/0.2                  n 0.56/0.13 p 0.84/0.13  4     9      211.9      240.1      226.0     5.74
E5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.25 p 0.15/0.35  n 0.15/0.25 p 0.15/0.2                  n 0.56/0.13 p 0.84/0.13  4     9      221.9      237.2      229.5     5.72
E6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.2 p 0.15/0.4    n 0.15/0.3 p 0.15/0.13                  n 0.56/0.13 p 0.84/0.13  4     9      232.9      188.9      210.9     5.74
E7    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.15 p 0.15/0.2   n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  5     9      235.2      250.4      242.8     5.88
F1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.75 p 0.15/0.75  n 0.15/0.4 p 0.15/0.4                   n 0.56/0.13 p 0.84/0.13  4     10     457.6      448.5      453.0     7.39
F2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.7 p 0.15/0.7    n 0.15/0.45 p 0.15/0.45                 n 0.56/0.13 p 0.84/0.13  4     10     458.0      469.8      463.9     7.41
F3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.8    n 0.15/0.45 p 0.15/0.45                 n 0.56/0.13 p 0.84/0.13  4     10     484.3      458.0      471.1     7.38
F4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.5 p 0.15/0.5                   n 0.56/0.13 p 0.84/0.13  4     10     431.7      480.2      455.9     7.31
F5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.65 p 0.15/0.85  n 0.15/0.35 p 0.15/0.35                 n 0.56/0.13 p 0.84/0.13  4     10     455.3      404.7      430.0     7.20
F6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.7 p 0.15/0.8    n 0.15/0.45 p 0.15/0.35                 n 0.56/0.13 p 0.84/0.13  4     10     472.3      422.3      447.3     7.37
F7    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.65 p 0.15/0.9   n 0.15/0.4 p 0.15/0.3                   n 0.56/0.13 p 0.84/0.13  4     10     473.0      386.2      429.6     7.26
F8    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.4 p 0.15/0.4    n 0.15/0.4 p 0.15/0.4                   n 0.56/0.13 p 0.84/0.13  5     11     509.7      467.5      488.6     7.65
F9    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.8    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.56/0.13 p 0.84/0.13  6     14     520.8      370.7      445.7     10.24
G1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.22 p 0.15/0.22                 n 0.56/0.13 p 0.84/0.13  4     9      208.2      249.6      228.9     5.71
G2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.2 p 0.2/0.2                    n 0.56/0.13 p 0.84/0.13  4     9      211.2      231.9      221.5     5.81
G3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.25 p 0.15/0.3   n 0.15/0.25 p 0.15/0.15                 n 0.56/0.13 p 0.84/0.13  4     9      203.9      202.3      203.1     5.62
G4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.32 p 0.15/0.32  n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  4     9      208.9      239.9      224.4     5.71
G5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.2 p 0.15/0.2                   n 0.72/0.13 p 1.1/0.13   4     9      208.5      255.1      231.8     6.59
G6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.2 p 0.15/0.2                   n 0.42/0.13 p 0.64/0.13  4     9      198.7      223.4      211.1     4.92
H1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.55 p 0.15/0.6   n 0.15/0.5 p 0.15/0.45                  n 0.56/0.13 p 0.84/0.13  4     10     418.0      445.9      431.9     7.16
H2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.5 p 0.15/0.45                  n 0.56/0.13 p 0.84/0.13  4     10     422.9      454.1      438.5     7.23
H3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.55 p 0.15/0.55  n 0.15/0.55 p 0.15/0.55                 n 0.56/0.13 p 0.84/0.13  4     10     428.1      501.8      465.0     7.34
H4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.65 p 0.15/0.65  n 0.15/0.45 p 0.15/0.45                 n 0.56/0.13 p 0.84/0.13  4     10     433.8      458.7      446.3     7.28
H5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.5 p 0.15/0.5                   n 0.72/0.13 p 1.1/0.13   4     10     446.7      526.9      486.8     8.46
H6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.5 p 0.15/0.5                   n 0.42/0.13 p 0.64/0.13  4     10     419.6      443.4      431.5     6.47
====  =======================  ==========================  ======================================  =======================  ====  =====  =========  =========  ========  =========

The kit's neighbours, from their own netlists on the same bench, give 160.8 ps and 11.80 fJ
(sg13g2_dlygate4sd1_1) and 392.5 ps and 20.53 fJ (sg13g2_dlygate4sd3_1). Their netlists carry
drawn diffusion areas, so the comparison with the isf schematics is not exact. The same run
gives the final schematics cells/isf_dly200_1.spice and cells/isf_dly400_1.spice, which are the
extracted choices below, 183.7 ps and 5.43 fJ, and 363.9 ps and 6.68 fJ. Their schematic delays
lie under the classes because the classes hold after extraction.

Findings
--------

Restoring stage
    The plain inverter beats the Schmitt trigger at every delay. At 446 ps the Schmitt costs 3.0
    fJ more (F9 against H4) and at 375 ps it costs 2.3 fJ more (B1 against A2), and it needs two
    more gate columns and five more sites (F9 against H4, four with the input stage as first
    drawn). Its feedback devices oppose the input stack for as long as the slow int2 lies
    between the two thresholds. Widening the restoring inverter also adds energy (R1, R2, R3,
    G2).

Restoring stage length
    Lengthening the restoring inverter to 0.2 to 0.5 um moves part of the delay out of the
    weak stage and saves energy and width. A 455 ps cell needs a 1.3 um weak stage with a short
    restoring inverter (D1, 7.91 fJ, 10 sites, 11 as first drawn) but only 0.65 um with a
    0.45 um restoring inverter (H4, 7.28 fJ, 9 sites, 10 as first drawn). The weak stage gate is
    charged by the input inverter on every edge, so its area costs energy in proportion to L.
    At equal delay the energy is nearly flat for restoring lengths from 0.35 to 0.55 um (F4,
    F5, H3, H4), and longer restoring stages part the rising and falling delays by 70 ps or
    more (D5, H3).

Weak stage
    Minimum width is best (W5 against W2). Length on the pmos buys more delay per fJ than
    length on the nmos (W4 against W3). A stacked weak stage gives about the same energy as
    one column at the same delay (K4 against W8, F8 against D3) and is never narrower. K4, W8,
    F8 and D3 all take 10 sites. As first drawn K4 and W8 took 11, and F8 took 11 against 10 for
    D3. One column is used.

Output stage
    The output width is the strongest lever on energy (O1 to O4), through the gate
    capacitance that the restoring stage switches on int3 and the drains on X. On C3 and F4,
    n 0.72 p 1.10 costs 0.93 and 1.15 fJ more than n 0.56 p 0.84 (G5, H5), and n 0.42 p 0.64
    saves a further 0.74 and 0.84 fJ (G6, H6). All output devices are 0.13 um long. The schematic
    candidates keep the nmos at 0.72 um or less, which was the row's limit when they were run.
    The row now holds the kit's sg13g2_buf_1 output stage (n 0.74, p 1.12). n 0.56 p 0.84 is
    used, which is three quarters of the buf_1 widths with
    the same pmos to nmos ratio of 1.5. A smaller stage would save energy on the 5 fF bench but
    would drive little more than half of buf_1 into the larger loads of the timing tables.

Input stage
    The minimum inverter is used. A wider pmos costs energy (I1), and a long input inverter
    (C7, C8) saves 0.05 fJ at most against C3 and C5 while it adds input capacitance.

Extracted candidates
--------------------

The schematic choices C3 and H4 were drawn by the layout generator and extracted with
``signoff extract``. On the same bench their delays rose by 21% and 18% (E1 and F1 below, 266.3
and 524.6 ps), so both left their class, and their energies rose by 1.25 and 1.47 fJ. The rise
comes from the wiring and junction capacitance on int1, int2 and int3. Every narrow device has a
diffusion pad of 0.30 um under its contact, twice the junction area that the model estimates for
a 0.15 um device. Where a stage's input is carried back on a poly bar under its own drain, the
two nodes are coupled: in the extracted isf_dly200_1 of the signoff run of 2026-12-19, A and int1
are coupled by 0.24 fF and int2 and int3 by 0.24 fF.

The weak and restoring lengths were then moved on extracted netlists, with the input stage
(n 0.15/0.13, p 0.15/0.13) and the output stage (n 0.56/0.13, p 0.84/0.13) kept. Each candidate
is drawn by layout/delay.py, extracted in a folder of its own and run by benches/delay.py at the
typical corner. Two arrangements of the stages were drawn. In the first (shared 1), stages 2 and
3 share a source and stages 1 and 4 stand alone, so the diffusion breaks twice. In the second
(shared 0,2), stages 1 and 2 and stages 3 and 4 share a source and the diffusion breaks once,
which saves one site for the shorter lengths of each class. When the table was made the input
contact of this arrangement sat at the left edge. It now sits between the first two gates (see
Input and output pins).

Every signal pin, with all the Metal1 of its net, keeps 0.235 um from the left and right edges
(half of V1.a, the V1.c1 endcap and half of M1.b), so that a Via1 that a router lands anywhere on
the pin keeps half a Metal1 space from the cell beside it. That holds only where the pin is wide
enough for the via's Metal1 pad. As drawn for this table, the A pins of the arrangement with one
break and the X pins of G1, G4 and H6 to H11 were not (0.16 to 0.19 um, drawn again at commit
dd75b5c on 2026-12-20). The margin places the input contact of the arrangement with two breaks,
and it placed that of the other arrangement when the table was made. It sets the right edge
after the output drain. The table was made on 2026-12-19 by ``python3 study/delay_extracted.py``
in three processes, each given a third of the names, which ran the 29 candidates below and the
Schmitt candidates of the next section, with the generator as it was before the pins were
redrawn. E1 and F1 are C3 and H4. For E1 to H5, an earlier run before the margin was drawn
gave delays within 1.1 ps and energies within 0.08 fJ of these, but G2, G3, G5, H1, H4 and H5
each took one site fewer then. H6 to H11 were added to find the 400 ps cells that fit 9 sites
with the margin. The sites column is that of the input stage as first drawn. With the redrawn
input stage G2, G3 and G5 take 8 sites and H1 to H5 take 9, and the other rows keep their
counts (drawn on 2026-12-20, not simulated again).

==== ====== ====== =========== ===== ========= ========= ======== =========
name shared weak L restoring L sites rise (ps) fall (ps) delay_ps energy_fj
==== ====== ====== =========== ===== ========= ========= ======== =========
E1   1      0.30   0.20        9     259.7     272.8     266.3    6.91
E2   1      0.25   0.20        9     237.3     263.4     250.3    6.77
E3   1      0.25   0.15        9     224.3     229.9     227.1    6.65
E4   1      0.22   0.15        9     211.3     224.5     217.9    6.57
E5   1      0.20   0.20        9     214.4     254.2     234.3    6.63
E6   1      0.25   0.13        9     218.6     214.1     216.3    6.61
F1   1      0.65   0.45        10    541.8     507.4     524.6    8.75
F2   1      0.60   0.40        10    488.1     463.1     475.6    8.45
F3   1      0.55   0.40        10    458.9     450.1     454.5    8.30
F4   1      0.60   0.35        10    465.7     432.6     449.1    8.30
F5   1      0.55   0.35        10    437.6     419.9     428.7    8.15
F6   1      0.50   0.40        10    430.3     437.5     433.9    8.15
F7   1      0.70   0.30        10    499.0     427.7     463.4    8.44
G1   0,2    0.25   0.15        8     223.1     231.8     227.4    6.65
G2   0,2    0.30   0.15        9     243.9     241.1     242.5    6.85
G3   0,2    0.25   0.20        9     237.6     269.4     253.5    6.87
G4   0,2    0.22   0.15        8     210.7     226.8     218.7    6.58
G5   0,2    0.28   0.13        9     229.4     220.2     224.8    6.75
H1   0,2    0.55   0.40        10    454.3     464.7     459.5    8.36
H2   0,2    0.60   0.40        10    481.9     476.8     479.3    8.50
H3   0,2    0.55   0.45        10    476.8     498.3     487.6    8.53
H4   0,2    0.50   0.40        10    427.3     452.9     440.1    8.23
H5   0,2    0.60   0.35        10    458.6     443.1     450.9    8.34
H6   0,2    0.55   0.33        9     422.6     416.9     419.8    8.05
H7   0,2    0.50   0.38        9     418.0     438.4     428.2    8.08
H8   0,2    0.48   0.40        9     415.8     447.0     431.4    8.09
H9   0,2    0.60   0.28        9     426.0     395.0     410.5    8.03
H10  0,2    0.52   0.36        9     420.0     429.8     424.9    8.07
H11  0,2    0.50   0.35        9     405.5     418.6     412.1    7.98
==== ====== ====== =========== ===== ========= ========= ======== =========

Schmitt trigger on extracted layouts
------------------------------------

The restoring stage was also drawn as the Schmitt trigger of the transient filter, with the
filter's layout (layout/filter.py), the input stage above, the output stage n 0.56/0.13 and
p 0.84/0.13, and a feedback pair of 0.15/1.0 um, which is the weak feedback that the filter study
found cheapest (doc/filter_study.rst). The weak stage is one device a side of the length given,
0.15 um wide, and each input-stack device of the Schmitt trigger is 0.13 um long. The table was
made in the same run as the one above. The earlier run gave the same figures for S1 to S4, and
figures within 1.3 ps and 0.10 fJ of these for S5 to S7, with one site more for S6.

==== ====== =========== ===== ========= ========= ======== =========
name weak L stack W n/p sites rise (ps) fall (ps) delay_ps energy_fj
==== ====== =========== ===== ========= ========= ======== =========
S1   0.15   0.15/0.15   14    260.8     327.4     294.1    8.56
S2   0.13   0.15/0.15   14    245.7     323.0     284.3    8.49
S3   0.40   0.15/0.15   15    417.2     382.1     399.6    9.52
S4   0.50   0.15/0.15   15    480.0     406.3     443.1    9.87
S5   0.13   0.30/0.30   14    257.9     311.4     284.6    9.68
S6   0.20   0.30/0.30   14    322.8     329.3     326.1    9.93
S7   0.15   0.30/0.45   14    292.0     279.7     285.8    10.25
==== ====== =========== ===== ========= ========= ======== =========

The Schmitt trigger cannot reach the 200 ps class. With the shortest weak stage it still takes
284 ps, because its stacked inputs and the feedback pair slow the switching of the restoring
stage itself, and wider stacks load int2 and fight longer (S5 to S7). In the 400 ps class it costs
1.6 fJ more than the inverter at about the same delay (S4 at 443 ps and 9.87 fJ against H4 at
440 ps and 8.23 fJ), and it needs 14 or 15 sites against 9 or 10. The extracted layouts confirm the
schematic finding, so the inverter is kept.

Chosen cells
------------

The specification's rows are dly200_delay (200 to 260 ps), dly200_energy (at most 8 fJ),
dly400_delay (400 to 520 ps) and dly400_energy (at most 12 fJ), all at the typical corner.
The cells are G1 and H8 of the extracted candidates.

===== ============ ============ ============ ============
stage devices      isf_dly200_1 isf_dly400_1 net driven
===== ============ ============ ============ ============
1     XN1, XP1     n 0.15/0.13  n 0.15/0.13  int1
                   p 0.15/0.13  p 0.15/0.13
2     XN2, XP2     n 0.15/0.25  n 0.15/0.48  int2
                   p 0.15/0.25  p 0.15/0.48
3     XN3, XP3     n 0.15/0.15  n 0.15/0.40  int3
                   p 0.15/0.15  p 0.15/0.40
4     XN4, XP4     n 0.56/0.13  n 0.56/0.13  X
                   p 0.84/0.13  p 0.84/0.13
===== ============ ============ ============ ============

isf_dly200_1 is G1, at 227.4 ps and 6.65 fJ extracted, which is 3 ps under the middle of its
class with edges 9 ps apart. G4 saves 0.07 fJ but sits 9 ps lower with edges 16 ps apart, and
G2, G3 and G5 needed a ninth site. isf_dly400_1 is H8, at 431.4 ps and 8.09 fJ, the slowest of
the candidates that fitted 9 sites (H6 to H11, whose weak and restoring lengths add up to 0.88 um
or less), 31 ps above the lower end of its class with edges 31 ps apart. H11 saves 0.11 fJ but
sits only 12 ps above the lower end. H1, the choice before the pin margin was drawn, took 10
sites with the margin and draws 8.36 fJ. The choice was made with the input stage as first
drawn. With the redrawn input stage G2, G3 and G5 fit 8 sites and H1 to H5 fit 9, so they are
candidates again, but they have not been run on the redrawn layout. The arrangement with one
break gives the same figures as the one with two within 5 ps and 0.06 fJ (G1 against E3, H1
against F3), so it is used for its site.

Both cells draw well under their energy rows. The cells take the same area as the kit's
neighbours, 8 sites (14.52 um2) and 9 sites (16.33 um2). study/kit_extracted.py extracts the
neighbours from the kit's GDS and CDL with ``signoff extract`` and runs the same bench, so the
comparison below is extracted against extracted at the typical corner. The kit figures were made
on 2026-12-19 by ``python3 study/kit_extracted.py --jobs 3``, and the isf figures are those of
the signoff run of 2026-12-19 (``signoff run signoff/isf.toml``), with the input stage as first
drawn.

==================== ======== =========
cell                 delay_ps energy_fj
==================== ======== =========
isf_dly200_1         227.4    6.65
sg13g2_dlygate4sd1_1 171.0    12.89
isf_dly400_1         431.4    8.09
sg13g2_dlygate4sd3_1 407.8    21.80
==================== ======== =========

The kit cells' delays lie under the isf classes, which are set at 200 and 400 ps, and the isf
cells draw 48% and 63% less energy per transition. With the redrawn pins they draw 6.79 and
8.25 fJ (see Input and output pins), 47% and 62% less than the kit cells.

Tool note: the same signoff run reports the stretch rows dly200_area and dly400_area as missed,
at 18.9648 and 21.072 um2 against 14.5152 and 16.3296 um2. signoff measures these rows at the
bounding box of the GDS, which takes in the NWell overhang beside the cell and the rails' half
widths above and below it. Measured that way, sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd3_1 give
the same 18.9648 and 21.072 um2, because their boxes (-0.24 to 4.08 um and -0.24 to 4.56 um by
-0.22 to 4.17 um) equal those of the isf cells. The limits are the kit cells' boundary areas, which
the isf cells meet. A stretch row that is missed is a note and not a failure, so no pending row
holds it.

Input and output pins
---------------------

Both cells were first drawn with the input contact at the left edge under pin A, and with A and
X as wide as a contact's Metal1 (0.16 um). Each pin kept the 0.235 um margin, but none held
the Metal1 pad of a Via1 (0.29 by 0.21 um in the tech LEF, with its long side along x or along
y), so a via that a router places on such a pin spills its pad off the pin toward the cell's
side. Beside a cell whose Metal1 comes close to the common edge, that pad breaks M1.b. In a
routing probe of 2026-12-20 on commit dd75b5c (OpenROAD global and detailed routing of rows of
isf and kit cells, checked with the kit's KLayout deck), vias on the A pin of isf_dly400_1 gave
6 M1.b items against the cell on its left. The architecture asks for a pin that takes a Via1
with its Metal1 pad anywhere on it, with the pad M1.b/2 inside the cell's sides. The generator
therefore refuses a signal pin that holds no such pad in either orientation, and the pins were
redrawn.

In both cells the first two stages share a source (drain0, gate0_0, source0, gate1_0, drain1).
The input contact is placed on track high between gate0_0 and gate1_0, over source0, with its
poly pad Gat.b from gate1_0. A is a bar 0.30 um tall over that contact, M1.b from the straps of
int1 and int2 on its left and right, from the int1 wire on track low below it and from the VDD
contact of source0 above it. Nothing lies left of drain0, so the first diffusion starts at the
row's least margin and every column moves 0.395 um left. X grows left to the output drain's
strap. Both cells keep their 8 and 9 sites.

The via ranges below are the x ranges of via centres over which the pad lies on the pin and keeps
M1.b/2 from both sides, computed by ``via_access`` (layout/cell.py) on the LEF pin rectangles of
commit dd75b5c and of the redrawn cells on 2026-12-20. No pin held a pad before.

============ === ============== ============ ============= ============ ============== ==============
cell         pin x before (um)  y before     x after       y after      via, pad along via, pad along
                                                                        x              y
============ === ============== ============ ============= ============ ============== ==============
isf_dly200_1 A   0.235 to 0.395 1.38 to 2.07 0.52 to 1.26  1.72 to 2.02 0.665 to 1.115 0.625 to 1.155
isf_dly200_1 X   3.445 to 3.605 0.81 to 2.90 3.05 to 3.605 0.81 to 2.90 3.195 to 3.46  3.155 to 3.50
isf_dly400_1 A   0.235 to 0.395 1.38 to 2.07 0.52 to 1.49  1.72 to 2.02 0.665 to 1.345 0.625 to 1.385
isf_dly400_1 X   3.925 to 4.085 0.81 to 2.90 3.53 to 4.085 0.81 to 2.90 3.675 to 3.94  3.635 to 3.98
============ === ============== ============ ============= ============ ============== ==============

The input contact needs room between the first two gates. When all four devices of the first
two stages are 0.30 um wide or wider, as wide as a contact's diffusion, the gap beside each gate
drops to Cnt.f. The generator then refuses the chain when gate0_0 is shorter than 0.15 um,
because the input pad can't keep Gat.b from gate1_0 while its Metal1 keeps M1.b from the int1
strap. With devices that wide, the contact of the second gate of any shared pair on track low
also comes within M1.b of the next drain's strap when that gate is shorter than 0.15 um (0.16 um
at 0.13 um), so such a chain is refused as well. The generator at commit dd75b5c drew that case
with the M1.b fault. The studies' first two stages are at most 0.22 um wide, so neither limit
applies to a candidate, and every candidate draws at the same width with and without the second
limit.

The redrawn pins cost a little delay and energy. A now runs over the poly of gate1_0 (int1) and
beside the int2 strap. In the extracted isf_dly200_1, A is coupled to int1 by 0.30 fF (0.24 fF
before) and to int2 by 0.07 fF (0.002 fF before), and X gains 0.07 fF to the supplies.

============ =============== =============== ============== ================ ===============
cell         corner          delay_ps before delay_ps after energy_fj before energy_fj after
============ =============== =============== ============== ================ ===============
isf_dly200_1 typ_1p20V_25C   227.44          230.46         6.648            6.791
isf_dly200_1 slow_1p08V_125C 376.90          382.30         5.429            5.562
isf_dly200_1 fast_1p32V_m40C 153.79          155.76         8.246            8.403
isf_dly400_1 typ_1p20V_25C   431.42          435.20         8.091            8.247
isf_dly400_1 slow_1p08V_125C 739.88          746.66         6.503            6.646
isf_dly400_1 fast_1p32V_m40C 286.20          288.65         10.296           10.462
============ =============== =============== ============== ================ ===============

The before figures were made on 2026-12-20 by ``python3 benches/delay.py --cell CELL --netlist
build/extracted/CELL.spice --corner CORNER`` in a scratch copy of commit dd75b5c, on the netlists
that ``make all`` extracted there. The after figures were made on 2026-12-20 by
``.venv/bin/python benches/delay.py`` with the same options and ``--dir`` set to a scratch run
folder, on the netlists that ``make all`` extracted at commit 6518929. The extracted couplings
above are read from the same two sets of netlists. Both cells stay inside their rows at the
typical corner (230.46 ps and 6.79 fJ, 435.20 ps and 8.25 fJ), and signoff was not run for this
section.
