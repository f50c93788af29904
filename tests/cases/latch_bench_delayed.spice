* the RC latch of latch_rc.spice with a matched 3 ns line between the comparator and Q, so that
* Q answers a pulse on D only after the pulse has ended
.subckt latch_bench_delayed Q D GATE VDD VSS
rin D n 40k
cn n VSS 9f
sgate n h GATE VSS gate
ch h VSS 1f
ehold sent VSS h VSS 1
rsent sent line 50
tdelay line VSS far VSS z0=50 td=3n
rfar far VSS 50
bq Q VSS v = v(VDD) / 2 * (1 + tanh(50 * (2 * v(far) - v(VDD) / 2)))
.model gate sw vt=0.6 vh=0.001 ron=10 roff=1e12
.ends
