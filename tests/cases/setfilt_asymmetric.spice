* isf_setfilt_1 with the pmos of I3 lengthened to 1.5 um, so a positive pulse is rejected about
* twice as wide as a negative one
.subckt isf_setfilt_1 X A VDD VSS
XNI d3 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPI d3 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XN3 int3 d3 VSS VSS sg13_lv_nmos w=0.15u l=1.7u ng=1 m=1
XP3 int3 d3 VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 m=1
XNS1 sn int3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPS1 sp int3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNS2 qi int3 sn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XPS2 qi int3 sp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XNSF VDD qi sn VSS sg13_lv_nmos w=0.15u l=0.9u ng=1 m=1
XPSF VSS qi sp VDD sg13_lv_pmos w=0.15u l=0.9u ng=1 m=1
XNO X qi VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPO X qi VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
