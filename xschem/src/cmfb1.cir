* cmfb1: PMOS split-pair error amplifier for the first stage
.subckt cmfb1 vdd vss out1p out1n vrep vbp vbpc vcmfb1
XMt t1 vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=1
XMSa s out1p t1 t1 sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMSb s out1n t1 t1 sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XMR r vrep t1 t1 sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XMDs s s vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMDr r r vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMNm vcmfb1 s vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMPdc vcmfb1 vbpc pz vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XMPd pz vcmfb1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
.ends cmfb1
