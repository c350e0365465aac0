* cmfb2: NMOS split-pair error amplifier for the output common mode
.subckt cmfb2 vdd vss outp outn vref vbn vcmfb2
XMt t2 vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMSa s outp t2 vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMSb s outn t2 vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMR r vref t2 vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XMDs s s vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XMDr r r vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
XMPm vcmfb2 s vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XMNd vcmfb2 vcmfb2 vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
.ends cmfb2
