* stage1: NMOS input pair with split cascoded PMOS loads
.subckt stage1 vdd vss inp inn out1p out1n vbn vbp vbpc vcmfb1 trimp trimn
XM1 out1n inp tail vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XM2 out1p inn tail vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XMt tail vbn vss vss sg13_lv_nmos w=11.2u l=1u ng=2 m=1

XMLfp trimp vbp vdd vdd sg13_lv_pmos w=3.84u l=1u ng=1 m=1
XMLcp trimp vcmfb1 vdd vdd sg13_lv_pmos w=5.6u l=1u ng=1 m=1
XMCp out1p vbpc trimp vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XMLfn trimn vbp vdd vdd sg13_lv_pmos w=3.84u l=1u ng=1 m=1
XMLcn trimn vcmfb1 vdd vdd sg13_lv_pmos w=5.6u l=1u ng=1 m=1
XMCn out1n vbpc trimn vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
.ends stage1
