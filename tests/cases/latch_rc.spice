* D through 40k into 9 fF, a switch closed while GATE is high onto 1 fF at h, and an ideal
* comparator from h to Q at half the supply; tau is 400 ps while GATE is high
.subckt latch_rc Q D GATE VDD VSS
rin D n 40k
cn n VSS 9f
sgate n h GATE VSS gate
ch h VSS 1f
bq Q VSS v = v(VDD) / 2 * (1 + tanh(50 * (v(h) - v(VDD) / 2)))
.model gate sw vt=0.6 vh=0.001 ron=10 roff=1e12
.ends

* the same with tau of 60 ps, so that the narrowest stored pulse is a triangle
.subckt latch_rc_fast Q D GATE VDD VSS
rin D n 6k
cn n VSS 9f
sgate n h GATE VSS gate
ch h VSS 1f
bq Q VSS v = v(VDD) / 2 * (1 + tanh(50 * (v(h) - v(VDD) / 2)))
.model gate sw vt=0.6 vh=0.001 ron=10 roff=1e12
.ends
