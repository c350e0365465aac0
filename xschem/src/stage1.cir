* stage1: NMOS input pair with split cascoded PMOS loads
.subckt stage1 vdd vss inp inn out1p out1n vbn vbp vbpc vcmfb1 trimp trimn
* input pair, gm/Id about 17 at 17 uA for gm1 near 290 uS; L = 0.5 um keeps Cin low
XM1 out1n inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM2 out1p inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
* tail, 2.8 x the bias unit, about 34 uA at its VDS of 0.4 V
XMt tail vbn vss vss sg13_lv_nmos w=16.5u l=1u ng=2 m=1

* fixed load part, pair current less the controlled part and 16 DAC units
XMLfp trimp vbp vdd vdd sg13_lv_pmos w=6.9u l=1u ng=1 m=1
* controlled part, 0.7 x the cmfb1 diode, about 40 % of the load
XMLcp trimp vcmfb1 vdd vdd sg13_lv_pmos w=11.8u l=1u ng=1 m=1
* cascode, wide for a low VSG so the loads keep 0.26 V
XMCp out1p vbpc trimp vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMLfn trimn vbp vdd vdd sg13_lv_pmos w=6.9u l=1u ng=1 m=1
XMLcn trimn vcmfb1 vdd vdd sg13_lv_pmos w=11.8u l=1u ng=1 m=1
XMCn out1n vbpc trimn vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1

* cross-coupled pair, cancels part of the output conductance for gain
XMXp out1p out1n vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 m=1
XMXn out1n out1p vdd vdd sg13_lv_pmos w=1.1u l=1u ng=1 m=1
.ends stage1
