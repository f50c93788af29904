* X held at VSS, so no edge reaches the output
.subckt stuck_low X A VDD VSS
rhold X VSS 1k
cinput A VSS 1f
.ends
