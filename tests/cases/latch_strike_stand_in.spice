* stand-in for the strike deck: int3 is 10 fF to VSS with 10k across it, Q sits on VSS
.subckt latch_strike_rc Q D GATE VDD VSS int3
rq Q VSS 1k
r3 int3 VSS 10k
c3 int3 VSS 10f
.ends
