* stage2: PMOS common-source output stage with RC Miller compensation
.subckt stage2 vdd vss out1p out1n outp outn vcmfb2
* driver, 20 x the replica, 200 uA; VSG2 must leave the folding stack 0.45 V at ff_hot
XMPp outp out1n vdd vdd sg13_lv_pmos w=60u l=0.4u ng=6 m=1
XMPn outn out1p vdd vdd sg13_lv_pmos w=60u l=0.4u ng=6 m=1

* whole load controlled, 3.6 x the cmfb2 diode, so the loop transconductance is
* set by the full 200 uA; the ratio is trimmed to centre the output common mode
XMCp outp vcmfb2 vss vss sg13_lv_nmos w=57.2u l=1u ng=8 m=1
XMCn outn vcmfb2 vss vss sg13_lv_nmos w=57.2u l=1u ng=8 m=1

* Miller network, 0.5 pF; Rz about 5.3 kohm puts the left-half-plane zero near 70 MHz,
* which wins back the phase that the drawn core's fold and out1 wiring costs
XRzp out1n zp vss rppd w=1u l=20u b=0 m=1
XCcp zp outp cap_cmim w=18.26u l=18.26u m=1
XRzn out1p zn vss rppd w=1u l=20u b=0 m=1
XCcn zn outn cap_cmim w=18.26u l=18.26u m=1

* start-up, pulls out1 down only while both outputs are low
XMSp1 out1p outp sp vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMSp2 sp outn vss vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMSn1 out1n outp sn vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMSn2 sn outn vss vdd sg13_lv_pmos w=1u l=1u ng=1 m=1

* wire loads, estimated
XCoutp outp vss cparasitic C=20f
XCoutn outn vss cparasitic C=20f
XCzp zp vss cparasitic C=3f
XCzn zn vss cparasitic C=3f
.ends stage2
