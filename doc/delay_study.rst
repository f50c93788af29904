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

The candidate list is kept as data in benches/delay_study.py. The table below was made on
2026-12-19 by ``python3 benches/delay_study.py --jobs 2``, which ran 86 simulations (82
candidates, the two kit cells and the two chosen schematics).

Candidates
----------

Sizes are W/L in um. A weak stage written ``2x`` has two series devices on each side, each
with the size given and one gate column per pair. ``S`` is a 6-transistor Schmitt trigger
with the size of each input-stack device and the widths of the nmos and pmos feedback
devices, whose length is 0.13 um. cols counts gate columns and width is the sum of L + 0.4 um
over the columns, which is the part of the cell width that the sizing moves.

====  =======================  ==========================  ======================================  =======================  ====  ==========  =========  =========  ========  =========
name  input                    weak                        restoring                               output                   cols  width (um)  rise (ps)  fall (ps)  delay_ps  energy_fj
====  =======================  ==========================  ======================================  =======================  ====  ==========  =========  =========  ========  =========
A1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   4     2.49        247.5      226.0      236.8     6.89
A2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1 p 0.15/1        n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   4     2.99        425.6      317.4      371.5     8.10
A3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/2 p 0.15/2        n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   4     3.99        885.5      561.3      723.4     10.55
A4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     2.49        241.1      214.7      227.9     5.80
A5    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   5     3.39        460.3      322.5      391.4     8.28
A6    n 0.15/0.13 p 0.15/0.13  3x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.72/0.13 p 1.1/0.13   6     4.29        726.4      437.8      582.1     9.66
B1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.72/0.13 p 1.1/0.13   6     3.55        393.7      361.9      377.8     10.36
B2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1 p 0.15/1        S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.72/0.13 p 1.1/0.13   6     4.05        674.6      483.1      578.9     12.78
B3    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.5 p 0.15/0.5    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.72/0.13 p 1.1/0.13   7     4.45        717.6      492.0      604.8     13.04
O1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.64/0.13 p 0.96/0.13  4     2.49        244.8      220.5      232.6     6.42
O2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     2.49        242.3      216.0      229.1     5.98
O3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.42/0.13 p 0.64/0.13  4     2.49        239.2      209.5      224.4     5.23
O4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.32/0.13 p 0.48/0.13  4     2.49        240.1      205.3      222.7     4.64
R1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.22/0.13 p 0.3/0.13                  n 0.52/0.13 p 0.8/0.13   4     2.49        285.4      219.1      252.3     6.33
R2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.3/0.13 p 0.45/0.13                  n 0.52/0.13 p 0.8/0.13   4     2.49        318.8      217.8      268.3     6.87
R3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.22/0.13                 n 0.52/0.13 p 0.8/0.13   4     2.49        254.8      219.5      237.2     5.96
R4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.2 p 0.15/0.2                   n 0.52/0.13 p 0.8/0.13   4     2.56        267.2      266.9      267.0     5.98
R5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.3 p 0.15/0.3                   n 0.52/0.13 p 0.8/0.13   4     2.66        303.9      329.3      316.6     6.25
W1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.4 p 0.15/0.4    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     2.39        210.3      199.1      204.7     5.56
W2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     2.59        273.3      231.1      252.2     6.04
W3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.4    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     2.59        224.0      221.5      222.8     5.84
W4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.4 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     2.59        257.0      208.0      232.5     5.78
W5    n 0.15/0.13 p 0.15/0.13  1x n 0.2/0.65 p 0.2/0.65    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     2.64        286.4      248.1      267.2     6.79
W6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.1 p 0.15/1.1    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     3.09        455.2      325.2      390.2     7.25
W7    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.2 p 0.15/1.2    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     3.19        495.7      346.5      421.1     7.49
W8    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.3 p 0.15/1.3    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     3.29        537.7      368.5      453.1     7.73
W9    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.4 p 0.15/1.4    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     3.39        581.2      391.3      486.2     7.97
K1    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.25 p 0.15/0.25  n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   5     2.89        253.2      222.4      237.8     5.92
K2    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.3 p 0.15/0.3    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   5     2.99        290.0      238.0      264.0     6.17
K3    n 0.15/0.13 p 0.15/0.13  3x n 0.15/0.2 p 0.15/0.2    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   6     3.39        295.2      246.1      270.6     6.25
K4    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.6 p 0.15/0.6    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   5     3.59        539.5      349.8      444.7     7.69
K5    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.65 p 0.15/0.65  n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   5     3.69        586.5      371.0      478.8     7.94
K6    n 0.15/0.13 p 0.15/0.13  3x n 0.15/0.4 p 0.15/0.4    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   6     3.99        562.0      357.1      459.5     7.78
S1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.52/0.13 p 0.8/0.13   6     3.35        281.1      294.5      287.8     8.04
S2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.52/0.13 p 0.8/0.13   6     3.65        430.9      357.2      394.0     9.46
S3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    S n 0.15/0.13 p 0.15/0.13 fb 0.3 0.3    n 0.52/0.13 p 0.8/0.13   6     3.35        286.7      308.3      297.5     8.29
S4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    S n 0.3/0.13 p 0.45/0.13 fb 0.15 0.15   n 0.52/0.13 p 0.8/0.13   6     3.35        396.2      285.3      340.8     11.44
I1    n 0.15/0.13 p 0.22/0.13  1x n 0.15/0.5 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.52/0.13 p 0.8/0.13   4     2.49        242.6      217.4      230.0     5.87
C1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.45 p 0.15/0.45  n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     2.44        226.7      208.1      217.4     5.86
C2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.4 p 0.15/0.5    n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     2.49        234.9      204.9      219.9     5.85
C3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  4     2.36        202.4      236.8      219.6     5.66
C4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.25 p 0.15/0.25                 n 0.56/0.13 p 0.84/0.13  4     2.41        216.7      268.2      242.5     5.79
C5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.2 p 0.15/0.2    n 0.15/0.3 p 0.15/0.3                   n 0.56/0.13 p 0.84/0.13  4     2.36        193.9      282.3      238.1     5.69
C6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.25 p 0.15/0.35  n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  4     2.41        212.1      234.1      223.1     5.65
C7    n 0.15/0.3 p 0.15/0.3    1x n 0.15/0.35 p 0.15/0.35  n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     2.51        212.0      248.7      230.3     5.72
C8    n 0.15/0.5 p 0.15/0.5    1x n 0.15/0.25 p 0.15/0.25  n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     2.61        204.7      277.4      241.1     5.64
D1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1.3 p 0.15/1.3    n 0.15/0.13 p 0.15/0.13                 n 0.56/0.13 p 0.84/0.13  4     3.29        539.9      370.2      455.1     7.91
D2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/1 p 0.15/1        n 0.15/0.3 p 0.15/0.3                   n 0.56/0.13 p 0.84/0.13  4     3.16        519.1      439.5      479.3     7.71
D3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.8 p 0.15/0.8    n 0.15/0.4 p 0.15/0.4                   n 0.56/0.13 p 0.84/0.13  4     3.06        481.4      459.8      470.6     7.52
D4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.8 p 0.15/0.8    n 0.15/0.5 p 0.15/0.5                   n 0.56/0.13 p 0.84/0.13  4     3.16        533.8      525.8      529.8     7.84
D5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.6 p 0.15/0.6                   n 0.56/0.13 p 0.84/0.13  4     3.06        475.6      545.8      510.7     7.63
D6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.7 p 0.15/0.9    n 0.15/0.4 p 0.15/0.4                   n 0.56/0.13 p 0.84/0.13  4     3.16        505.7      447.6      476.6     7.48
D7    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.8 p 0.15/0.8    n 0.15/0.3 p 0.15/0.5                   n 0.56/0.13 p 0.84/0.13  4     3.16        477.4      497.6      487.5     7.52
D8    n 0.15/0.5 p 0.15/0.5    1x n 0.15/0.8 p 0.15/0.8    n 0.15/0.3 p 0.15/0.3                   n 0.56/0.13 p 0.84/0.13  4     3.33        481.0      582.9      531.9     7.43
E1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.35   n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  4     2.41        215.3      239.2      227.3     5.72
E2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.25 p 0.15/0.4   n 0.15/0.2 p 0.15/0.15                  n 0.56/0.13 p 0.84/0.13  4     2.46        218.4      204.3      211.4     5.66
E3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.4    n 0.15/0.25 p 0.15/0.15                 n 0.56/0.13 p 0.84/0.13  4     2.51        231.8      212.3      222.1     5.80
E4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.25 p 0.15/0.2                  n 0.56/0.13 p 0.84/0.13  4     2.41        211.9      240.1      226.0     5.74
E5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.25 p 0.15/0.35  n 0.15/0.25 p 0.15/0.2                  n 0.56/0.13 p 0.84/0.13  4     2.46        221.9      237.2      229.5     5.72
E6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.2 p 0.15/0.4    n 0.15/0.3 p 0.15/0.13                  n 0.56/0.13 p 0.84/0.13  4     2.56        232.9      188.9      210.9     5.74
E7    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.15 p 0.15/0.2   n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  5     2.86        235.2      250.4      242.8     5.88
F1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.75 p 0.15/0.75  n 0.15/0.4 p 0.15/0.4                   n 0.56/0.13 p 0.84/0.13  4     3.01        457.6      448.5      453.0     7.39
F2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.7 p 0.15/0.7    n 0.15/0.45 p 0.15/0.45                 n 0.56/0.13 p 0.84/0.13  4     3.01        458.0      469.8      463.9     7.41
F3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.8    n 0.15/0.45 p 0.15/0.45                 n 0.56/0.13 p 0.84/0.13  4     3.11        484.3      458.0      471.1     7.38
F4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.5 p 0.15/0.5                   n 0.56/0.13 p 0.84/0.13  4     2.96        431.7      480.2      455.9     7.31
F5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.65 p 0.15/0.85  n 0.15/0.35 p 0.15/0.35                 n 0.56/0.13 p 0.84/0.13  4     3.06        455.3      404.7      430.0     7.20
F6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.7 p 0.15/0.8    n 0.15/0.45 p 0.15/0.35                 n 0.56/0.13 p 0.84/0.13  4     3.11        472.3      422.3      447.3     7.37
F7    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.65 p 0.15/0.9   n 0.15/0.4 p 0.15/0.3                   n 0.56/0.13 p 0.84/0.13  4     3.16        473.0      386.2      429.6     7.26
F8    n 0.15/0.13 p 0.15/0.13  2x n 0.15/0.4 p 0.15/0.4    n 0.15/0.4 p 0.15/0.4                   n 0.56/0.13 p 0.84/0.13  5     3.46        509.7      467.5      488.6     7.65
F9    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.8    S n 0.15/0.13 p 0.15/0.13 fb 0.15 0.15  n 0.56/0.13 p 0.84/0.13  6     3.85        520.8      370.7      445.7     10.24
G1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.22 p 0.15/0.22                 n 0.56/0.13 p 0.84/0.13  4     2.38        208.2      249.6      228.9     5.71
G2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.2 p 0.2/0.2                    n 0.56/0.13 p 0.84/0.13  4     2.36        211.2      231.9      221.5     5.81
G3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.25 p 0.15/0.3   n 0.15/0.25 p 0.15/0.15                 n 0.56/0.13 p 0.84/0.13  4     2.41        203.9      202.3      203.1     5.62
G4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.32 p 0.15/0.32  n 0.15/0.2 p 0.15/0.2                   n 0.56/0.13 p 0.84/0.13  4     2.38        208.9      239.9      224.4     5.71
G5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.2 p 0.15/0.2                   n 0.72/0.13 p 1.1/0.13   4     2.36        208.5      255.1      231.8     6.59
G6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.3 p 0.15/0.3    n 0.15/0.2 p 0.15/0.2                   n 0.42/0.13 p 0.64/0.13  4     2.36        198.7      223.4      211.1     4.92
H1    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.55 p 0.15/0.6   n 0.15/0.5 p 0.15/0.45                  n 0.56/0.13 p 0.84/0.13  4     2.96        418.0      445.9      431.9     7.16
H2    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.5 p 0.15/0.45                  n 0.56/0.13 p 0.84/0.13  4     2.96        422.9      454.1      438.5     7.23
H3    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.55 p 0.15/0.55  n 0.15/0.55 p 0.15/0.55                 n 0.56/0.13 p 0.84/0.13  4     2.96        428.1      501.8      465.0     7.34
H4    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.65 p 0.15/0.65  n 0.15/0.45 p 0.15/0.45                 n 0.56/0.13 p 0.84/0.13  4     2.96        433.8      458.7      446.3     7.28
H5    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.5 p 0.15/0.5                   n 0.72/0.13 p 1.1/0.13   4     2.96        446.7      526.9      486.8     8.46
H6    n 0.15/0.13 p 0.15/0.13  1x n 0.15/0.6 p 0.15/0.6    n 0.15/0.5 p 0.15/0.5                   n 0.42/0.13 p 0.64/0.13  4     2.96        419.6      443.4      431.5     6.47
====  =======================  ==========================  ======================================  =======================  ====  ==========  =========  =========  ========  =========

The kit's neighbours, from their own netlists on the same bench, give 160.8 ps and 11.80 fJ
(sg13g2_dlygate4sd1_1) and 392.5 ps and 20.53 fJ (sg13g2_dlygate4sd3_1). Their netlists carry
drawn diffusion areas, so the comparison with the isf schematics is not exact. The same run
gives the final schematics cells/isf_dly200_1.spice and cells/isf_dly400_1.spice, which are the
extracted choices below, 183.7 ps and 5.43 fJ, and 386.0 ps and 6.87 fJ. Their schematic delays
lie under the classes because the classes hold after extraction.

Findings
--------

Restoring stage
    The plain inverter beats the Schmitt trigger at every delay. At 446 ps the Schmitt costs
    3.0 fJ more (F9 against H4) and at 375 ps it costs 2.3 fJ more (B1 against A2), and it
    needs two more gate columns. Its feedback devices oppose the input stack for as long as
    the slow int2 lies between the two thresholds. Widening the restoring inverter also adds
    energy (R1, R2, R3, G2).

Restoring stage length
    Lengthening the restoring inverter to 0.2 to 0.5 um moves part of the delay out of the
    weak stage and saves energy and width. A 455 ps cell needs a 1.3 um weak stage with a short
    restoring inverter (D1, 7.91 fJ, 3.29 um) but only 0.65 um with a 0.45 um restoring
    inverter (H4, 7.28 fJ, 2.96 um). The weak stage gate is charged by the input inverter on
    every edge, so its area costs energy in proportion to L. At equal delay the energy is
    nearly flat for restoring lengths from 0.35 to 0.55 um (F4, F5, H3, H4), and longer
    restoring stages part the rising and falling delays by 70 ps or more (D5, H3).

Weak stage
    Minimum width is best (W5 against W2). Length on the pmos buys more delay per fJ than
    length on the nmos (W4 against W3). A stacked weak stage gives about the same energy as
    one column at the same delay (K4 against W8, F8 against D3) and costs about 0.4 um of width
    for each extra column, so one column is used.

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
``signoff extract``. On the same bench their delays rose by 21% and 18% (266.4 and 524.9 ps),
so both left their class, and their energies rose by about 1.3 fJ. The rise comes from the
wiring and junction capacitance on int1, int2 and int3. Every narrow device has a diffusion pad
of 0.30 um under its contact, twice the junction area that the model estimates for a 0.15 um
device, and the poly bar that carries a stage's input back under its own drain couples the two
nodes by about 0.27 fF.

The weak and restoring lengths were then moved on extracted netlists, with the input stage
(n 0.15/0.13, p 0.15/0.13) and the output stage (n 0.56/0.13, p 0.84/0.13) kept. Each candidate
is drawn by layout/delay.py, extracted in a folder of its own and run by benches/delay.py at the
typical corner. Two arrangements of the stages were drawn. In the first (shared 1), stages 2 and
3 share a source and stages 1 and 4 stand alone, so the diffusion breaks twice. In the second
(shared 0,2), stages 1 and 2 and stages 3 and 4 share a source, the diffusion breaks once and
the input pin sits at the left edge, which saves one site in both classes. The table was made
on 2026-12-19 by ``python3 benches/delay_extracted.py``, which ran the 23 candidates below. E1
and F1 are C3 and H4.

==== ====== ====== =========== ========== ========= ========= ======== =========
name shared weak L restoring L width (um) rise (ps) fall (ps) delay_ps energy_fj
==== ====== ====== =========== ========== ========= ========= ======== =========
E1   1      0.30   0.20        4.32       259.8     273.0     266.4    6.92
E2   1      0.25   0.20        4.32       237.4     263.5     250.5    6.78
E3   1      0.25   0.15        4.32       224.4     230.0     227.2    6.67
E4   1      0.22   0.15        4.32       211.4     224.7     218.0    6.58
E5   1      0.20   0.20        4.32       214.5     254.4     234.4    6.64
E6   1      0.25   0.13        4.32       218.7     214.2     216.4    6.63
F1   1      0.65   0.45        4.80       542.0     507.7     524.9    8.77
F2   1      0.60   0.40        4.80       488.3     463.4     475.8    8.47
F3   1      0.55   0.40        4.80       459.1     450.4     454.7    8.32
F4   1      0.60   0.35        4.80       465.8     432.8     449.3    8.31
F5   1      0.55   0.35        4.80       437.7     420.1     428.9    8.16
F6   1      0.50   0.40        4.80       430.4     437.8     434.1    8.17
F7   1      0.70   0.30        4.80       499.1     428.0     463.5    8.46
G1   0,2    0.25   0.15        3.84       222.9     231.6     227.3    6.66
G2   0,2    0.30   0.15        3.84       243.2     240.2     241.7    6.78
G3   0,2    0.25   0.20        3.84       236.9     268.5     252.7    6.79
G4   0,2    0.22   0.15        3.84       210.6     226.6     218.6    6.59
G5   0,2    0.28   0.13        3.84       228.7     219.4     224.1    6.68
H1   0,2    0.55   0.40        4.32       453.5     463.4     458.4    8.29
H2   0,2    0.60   0.40        4.80       481.8     476.7     479.3    8.51
H3   0,2    0.55   0.45        4.80       476.8     498.3     487.5    8.54
H4   0,2    0.50   0.40        4.32       426.5     451.6     439.1    8.15
H5   0,2    0.60   0.35        4.32       457.7     441.9     449.8    8.26
==== ====== ====== =========== ========== ========= ========= ======== =========

Schmitt trigger on extracted layouts
------------------------------------

The restoring stage was also drawn as the Schmitt trigger of the transient filter, with the
filter's layout (layout/filter.py), the input stage above, the output stage n 0.56/0.13 and
p 0.84/0.13, and a feedback pair of 0.15/1.0 um, which is the weak feedback that the filter study
found cheapest (doc/filter_study.rst). The weak stage is one device a side of the length given,
0.15 um wide, and each input-stack device of the Schmitt trigger is 0.13 um long. The table was
made on 2026-12-19 by ``python3 benches/delay_extracted.py S1 S2 S3 S4 S5 S6 S7 G1 H1``, which
also reran G1 and H1 with the figures above.

==== ====== =========== ========== ========= ========= ======== =========
name weak L stack W n/p width (um) rise (ps) fall (ps) delay_ps energy_fj
==== ====== =========== ========== ========= ========= ======== =========
S1   0.15   0.15/0.15   6.72       260.8     327.4     294.1    8.56
S2   0.13   0.15/0.15   6.72       245.7     323.0     284.3    8.49
S3   0.40   0.15/0.15   7.20       417.2     382.1     399.6    9.52
S4   0.50   0.15/0.15   7.20       480.0     406.3     443.1    9.87
S5   0.13   0.30/0.30   6.72       258.3     311.9     285.1    9.69
S6   0.20   0.30/0.30   7.20       324.1     330.7     327.4    10.03
S7   0.15   0.30/0.45   6.72       292.6     280.2     286.4    10.27
==== ====== =========== ========== ========= ========= ======== =========

The Schmitt trigger cannot reach the 200 ps class. With the shortest weak stage it still takes
284 ps, because its stacked inputs and the feedback pair slow the switching of the restoring
stage itself, and wider stacks load int2 and fight longer (S5 to S7). In the 400 ps class it costs
1.6 fJ more than the inverter at about the same delay (S4 at 443 ps and 9.87 fJ against H1 at
458 ps and 8.29 fJ), and it needs 14 or 15 sites against 9. The extracted layouts confirm the
schematic finding, so the inverter is kept.

Chosen cells
------------

The specification's rows are dly200_delay (200 to 260 ps), dly200_energy (at most 8 fJ),
dly400_delay (400 to 520 ps) and dly400_energy (at most 12 fJ), all at the typical corner.
The cells are G1 and H1 of the extracted candidates.

===== ============ ============ ============ ============
stage devices      isf_dly200_1 isf_dly400_1 net driven
===== ============ ============ ============ ============
1     XN1, XP1     n 0.15/0.13  n 0.15/0.13  int1
                   p 0.15/0.13  p 0.15/0.13
2     XN2, XP2     n 0.15/0.25  n 0.15/0.55  int2
                   p 0.15/0.25  p 0.15/0.55
3     XN3, XP3     n 0.15/0.15  n 0.15/0.40  int3
                   p 0.15/0.15  p 0.15/0.40
4     XN4, XP4     n 0.56/0.13  n 0.56/0.13  X
                   p 0.84/0.13  p 0.84/0.13
===== ============ ============ ============ ============

isf_dly200_1 is G1, at 227.3 ps and 6.66 fJ extracted, which is 3 ps under the middle of its
class with edges 9 ps apart. G4 saves 0.07 fJ but sits 9 ps lower with edges 16 ps apart, and
G5 draws 0.02 fJ more. isf_dly400_1 is H1, at 458.4 ps and 8.29 fJ, 2 ps under the middle of its
class with edges 10 ps apart. H4 and H5 save 0.03 to 0.14 fJ but sit 9 to 19 ps lower, and H2
and H3 need a tenth site. The arrangement with one break gives the same figures as the one with
two within 4 ps and 0.03 fJ (G1 against E3, H1 against F3), so it is used for its site.

Both cells draw well under their energy rows. The cells take the same area as the kit's
neighbours, 8 sites (14.52 um2) and 9 sites (16.33 um2). benches/kit_extracted.py extracts the
neighbours from the kit's GDS and CDL with ``signoff extract`` and runs the same bench, so the
comparison below is extracted against extracted at the typical corner. It was made on
2026-12-19 by ``python3 benches/kit_extracted.py --jobs 3``, and the isf figures are those of the
extracted candidates G1 and H1 above.

==================== ======== =========
cell                 delay_ps energy_fj
==================== ======== =========
isf_dly200_1         227.3    6.66
sg13g2_dlygate4sd1_1 171.0    12.89
isf_dly400_1         458.4    8.29
sg13g2_dlygate4sd3_1 407.8    21.80
==================== ======== =========

The kit cells' delays lie under the isf classes, which are set at 200 and 400 ps, and the isf
cells draw 48% and 62% less energy per transition.
