* isf_dlhq_rh_1: hardened D latch, transparent while GATE is high
.subckt isf_dlhq_rh_1 Q D GATE VDD VSS
* local clock inverters
XCK1N ckb1 GATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCK1P ckb1 GATE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XCK2N ckb2 GATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCK2P ckb2 GATE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XCK3N ckb3 GATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCK3P ckb3 GATE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XCKCN ckbc GATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCKCP ckbc GATE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* part 1
XN1N d1 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN1P d1 D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XTG1N int1 GATE d1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTG1P int1 ckb1 d1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI1N int2 int1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI1P int2 int1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI2N k1n int2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI2NC int1 ckb1 k1n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI2P k1p int2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI2PC int1 GATE k1p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* part 2
XN2N d2 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN2P d2 D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XTG3N int4 GATE d2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTG3P int4 ckb2 d2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI4N int5 int4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI4P int5 int4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI5N k2n int5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI5NC int4 ckb2 k2n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI5P k2p int5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI5PC int4 GATE k2p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* part 3
XN3N d3 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XN3P d3 D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XTG2N int6 GATE d3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XTG2P int6 ckb3 d3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI3N int3 int6 VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1 m=1
XI3P int3 int6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI6N k3n int3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI6NC int6 ckb3 k3n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI6P k3p int3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XI6PC int6 GATE k3p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* Schmitt trigger S
XS1N sn int3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XS2N qi int3 sn VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XS1P sp int3 VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 m=1
XS2P qi int3 sp VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 m=1
XSFN VDD qi sn VSS sg13_lv_nmos w=0.15u l=0.9u ng=1 m=1
XSFP VSS qi sp VDD sg13_lv_pmos w=0.15u l=0.9u ng=1 m=1
* C-element from parts 1 and 2 to qi
XC1N c1n int2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XC2N c2n int5 c1n VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XCCN qi ckbc c2n VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XC1P c1p int2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XC2P c2p int5 c1p VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XCCP qi GATE c2p VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
* R, from parts 1 and 2 to int3
XR1N r1n int1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XR2N r2n int4 r1n VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XRCN int3 ckbc r2n VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XR1P r1p int1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XR2P r2p int4 r1p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XRCP int3 GATE r2p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* output
XON Q qi VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
XOP Q qi VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends
