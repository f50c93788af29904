* 20 fF on X charged through 10k and discharged through 5k by ideal switches
.subckt switched_rc X A VDD VSS
spull VDD X A VSS pull
spush X VSS VSS A push
cnode X VSS 20f
.model pull sw vt=0.65 vh=0.05 ron=10k roff=1e12
.model push sw vt=-0.55 vh=0.05 ron=5k roff=1e12
.ends
