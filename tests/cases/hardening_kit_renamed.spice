* sg13g2_dlhq_1 as an extractor might name it: inner nets renamed, devices reordered,
* some drains and sources swapped and the output pmos in two fingers
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
M0 VSS n2 n3 VSS sg13_lv_nmos w=0.74u l=0.13u
M1 Q n9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
M2 Q n9 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
M3 Q n9 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
M4 VSS n9 n7 VSS sg13_lv_nmos w=0.42u l=0.13u
M5 n6 n3 n8 VDD sg13_lv_pmos w=0.42u l=0.13u
M6 VDD GATE n2 VDD sg13_lv_pmos w=0.84u l=0.13u
M7 n9 n8 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
M8 VSS GATE n2 VSS sg13_lv_nmos w=0.74u l=0.13u
M9 n3 n2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
M10 VDD n9 n6 VDD sg13_lv_pmos w=0.42u l=0.13u
M11 n1 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
M12 n1 D VSS VSS sg13_lv_nmos w=0.55u l=0.13u
M13 n9 n8 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
M14 VSS n1 n5 VSS sg13_lv_nmos w=0.74u l=0.13u
M15 VDD n1 n4 VDD sg13_lv_pmos w=1u l=0.13u
M16 n8 n3 n5 VSS sg13_lv_nmos w=0.74u l=0.13u
M17 n8 n2 n4 VDD sg13_lv_pmos w=1u l=0.13u
M18 n8 n2 n7 VSS sg13_lv_nmos w=0.42u l=0.13u
C0 D VDD 1.2264e-16
C1 D VSS 1.6753e-16
C2 D n1 2.0409e-16
.ends
