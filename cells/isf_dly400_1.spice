* isf_dly400_1: hold-fix delay buffer, 400 ps class
.subckt isf_dly400_1 X A VDD VSS
XN1 int1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1 int1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN2 int2 int1 VSS VSS sg13_lv_nmos w=0.15u l=0.48u ng=1 m=1
XP2 int2 int1 VDD VDD sg13_lv_pmos w=0.15u l=0.48u ng=1 m=1
XN3 int3 int2 VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
XP3 int3 int2 VDD VDD sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1
XN4 X int3 VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
XP4 X int3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends
