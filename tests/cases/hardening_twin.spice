* two equal inverters from D whose outputs a and b play the same part at Q, so that a matcher
* can't tell a from b
.subckt twin Q D GATE VDD VSS
MA1 a D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MA2 a D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MB1 b D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MB2 b D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MQ1 Q a VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MQ2 Q b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MQ3 Q a VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MQ4 Q b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends
