* 20 fF on X switched between the rails by ideal switches, break before make
.subckt switched_cap X A VDD VSS
spull VDD X A VSS pull
spush X VSS VSS A push
cnode X VSS 20f
.model pull sw vt=0.65 vh=0.05 ron=10k roff=1e12
.model push sw vt=-0.55 vh=0.05 ron=10k roff=1e12
.ends

* the same with 1 Meg from A to VSS, so the input pin draws a known energy
.subckt switched_cap_input X A VDD VSS
xcore X A VDD VSS switched_cap
rinput A VSS 1meg
.ends
