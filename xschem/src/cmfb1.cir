* cmfb1: PMOS split-pair error amplifier for the first stage
.subckt cmfb1 vdd vss out1p out1n vrep vbpt vbpc vcmfb1
* tail, 2 x the weak-inversion diode, 19 uA with a saturation voltage near 0.1 V
XMt t1 vbpt vdd vdd sg13_lv_pmos w=64u l=1u ng=8 m=1

* split halves in weak inversion, wide for a low VSG, since the tail only has
* VSG2 - VSG(split) of headroom
XMSa s out1p t1 t1 sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XMSb s out1n t1 t1 sg13_lv_pmos w=30u l=0.5u ng=6 m=1
* reference side, the sum of the two halves
XMR r vrep t1 t1 sg13_lv_pmos w=60u l=0.5u ng=12 m=1

* equal diode loads, so the loop settles where out1 equals vrep
XMDs s s vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMDr r r vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1

* split-side current mirrored 1:1 (1.16 with its VDS) into the diode that sets vcmfb1
XMNm vcmfb1 s vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
* cascode matches the stage-1 load stack, so the controlled copy holds its ratio
XMPdc vcmfb1 vbpc pz vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XMPd pz vcmfb1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1

.ends cmfb1
