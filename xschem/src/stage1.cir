* stage1: NMOS input pair with split cascoded PMOS loads
.subckt stage1 vdd vss inp inn out1p out1n vbn vbp vbpc vcmfb1 trimp trimn
* input pair, 27 uA each at gm1 near 310 uS; W/L of 8 keeps VGS high enough that
* the pair still has 0.25 V of VDS at ss_hot, and 2 um2 sets the offset sigma
XM1 out1n inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM2 out1p inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
* tail, 4.1 x the bias unit, 55 uA at its VDS of 0.33 V
XMt tail vbn vss vss sg13_lv_nmos w=16.5u l=1u ng=2 m=1

* fixed load part, netted against the pair, the DAC units and the cross-coupled pair
XMLfp trimp vbp vdd vdd sg13_lv_pmos w=6.9u l=1u ng=1 m=1
* controlled part, 1.4 x the cmfb1 diode, carries 55 % of the load for cmfb1 gain
XMLcp trimp vcmfb1 vdd vdd sg13_lv_pmos w=11.8u l=1u ng=1 m=1
* cascode, wide for a low VSG so the loads keep 0.23 V
XMCp out1p vbpc trimp vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMLfn trimn vbp vdd vdd sg13_lv_pmos w=6.9u l=1u ng=1 m=1
XMLcn trimn vcmfb1 vdd vdd sg13_lv_pmos w=11.8u l=1u ng=1 m=1
XMCn out1n vbpc trimn vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1

* cross-coupled pair at the stage-2 density, cancels up to 80 % of the out1 conductance
XMXp out1p out1n vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 m=1
XMXn out1n out1p vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 m=1

* wire loads, estimated
XCout1p out1p vss cparasitic C=15f
XCout1n out1n vss cparasitic C=15f
XCtail tail vss cparasitic C=5f
XCtrimp trimp vss cparasitic C=10f
XCtrimn trimn vss cparasitic C=10f
.ends stage1
