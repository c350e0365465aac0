* cmfb2: NMOS split-pair error amplifier for the output common mode
.subckt cmfb2 vdd vss outp outn vref vbn vcmfb2
* tail, 2 x the bias unit, 21 uA
XMt t2 vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1

* split halves in weak inversion, the reference side is their sum
XMSa s outp t2 vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMSb s outn t2 vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMR r vref t2 vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1

* diode loads on both sides, short for a diode pole far above the loop
XMDs s s vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XMDr r r vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1

* split-side current, doubled into the diode of the controlled loads
XMPm vcmfb2 s vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
* same length as the controlled loads, so the 4 x copy tracks over corners
XMNd vcmfb2 vcmfb2 vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1

* wire loads, estimated
XCs s vss cparasitic C=5f
XCr r vss cparasitic C=3f
XCt2 t2 vss cparasitic C=3f
XCvcmfb2 vcmfb2 vss cparasitic C=10f
.ends cmfb2
