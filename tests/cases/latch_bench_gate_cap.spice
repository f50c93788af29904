* the RC latch of latch_rc.spice with 10 fF from GATE to VSS, and 4 fF more switched onto GATE
* while D is high
.subckt latch_bench_gate_cap Q D GATE VDD VSS
rin D n 40k
cn n VSS 9f
sgate n h GATE VSS gate
ch h VSS 1f
bq Q VSS v = v(VDD) / 2 * (1 + tanh(50 * (v(h) - v(VDD) / 2)))
cgate GATE VSS 10f
sdata GATE x D VSS data
cdata x VSS 4f
.model gate sw vt=0.6 vh=0.001 ron=10 roff=1e12
.model data sw vt=0.6 vh=0.001 ron=10 roff=1e12
.ends
