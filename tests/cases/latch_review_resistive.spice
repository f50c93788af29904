* stand-in for the strike deck: int3 is 10 ohm to D, so it follows the strike current, and Q follows int3
.subckt latch_review_resistive Q D GATE VDD VSS int3
r3 int3 D 10
rq Q int3 1
.ends
