* Q follows D through ideal switches onto 20 fF, and 10 fF is charged from VDD while GATE is high,
* break before make on both
.subckt latch_switched_cap Q D GATE VDD VSS
sqpull VDD Q D VSS pull
sqpush Q VSS VSS D push
cq Q VSS 20f
sgpull VDD g GATE VSS pull
sgpush g VSS VSS GATE push
cg g VSS 10f
.model pull sw vt=0.65 vh=0.05 ron=10k roff=1e12
.model push sw vt=-0.55 vh=0.05 ron=10k roff=1e12
.ends

* the same with 1 Meg from D and from GATE to VSS, so the input pins draw a known energy
.subckt latch_switched_cap_input Q D GATE VDD VSS
xcore Q D GATE VDD VSS latch_switched_cap
rdata D VSS 1meg
rgate GATE VSS 1meg
.ends
