* cmfb2: NMOS split-pair error amplifier for the output common mode
.subckt cmfb2 vdd vss outp outn vref vbn vcmfb2
* tail, 2 x the bias unit, 20 uA
XMt t2 vbn vss vss sg13_lv_nmos w=16u l=2u ng=4 m=1

* split halves in weak inversion, the reference side is their sum; L = 1 um
* for 20 um2 a half, since their offset reaches the output directly
XMSa s outp t2 vss sg13_lv_nmos w=20u l=1u ng=4 m=1
XMSb s outn t2 vss sg13_lv_nmos w=20u l=1u ng=4 m=1
XMR r vref t2 vss sg13_lv_nmos w=40u l=1u ng=8 m=1

* diode loads on both sides, L = 1 um so XMPm copies with little length modulation
XMDs s s vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XMDr r r vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1

* split-side current, four times into the diode of the controlled loads
XMPm vcmfb2 s vdd vdd sg13_lv_pmos w=64u l=1u ng=16 m=1
* same length as the controlled loads, so the 3.6 x copy tracks over corners
XMNd vcmfb2 vcmfb2 vss vss sg13_lv_nmos w=16u l=1u ng=4 m=1

* wire loads, estimated
XCs s vss cparasitic C=5f
XCr r vss cparasitic C=3f
XCt2 t2 vss cparasitic C=3f
XCvcmfb2 vcmfb2 vss cparasitic C=10f
.ends cmfb2
