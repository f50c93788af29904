* stand-in for the forced-hold deck with 0 stored: int3 returns to VSS and int6 to VDD through
* 100k into 10 fF once the force is released (RC 1 ns), and Q sits on VSS
.subckt latch_restore_rc Q D GATE VDD VSS int3 int6
rq Q VSS 1k
r3 int3 VSS 100k
c3 int3 VSS 10f
r6 int6 VDD 100k
c6 int6 VSS 10f
.ends
