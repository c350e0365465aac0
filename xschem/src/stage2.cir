* stage2: PMOS common-source output stage with RC Miller compensation
.subckt stage2 vdd vss out1p out1n outp outn vbn vcmfb2
* driver, 20 x the replica, 200 uA for p2 above 140 MHz
XMPp outp out1n vdd vdd sg13_lv_pmos w=100u l=0.4u ng=10 m=1
XMPn outn out1p vdd vdd sg13_lv_pmos w=100u l=0.4u ng=10 m=1

* fixed load, sized at VDS 0.6 V for about half the driver current less the network current
XMFp outp vbn vss vss sg13_lv_nmos w=40.8u l=2u ng=8 m=1
* controlled load, about 100 uA, 5 x the cmfb2 diode at its VDS
XMCp outp vcmfb2 vss vss sg13_lv_nmos w=32u l=1u ng=4 m=1
XMFn outn vbn vss vss sg13_lv_nmos w=40.8u l=2u ng=8 m=1
XMCn outn vcmfb2 vss vss sg13_lv_nmos w=32u l=1u ng=4 m=1

* Miller network, Rz about 2.8 kohm puts the left-half-plane zero near p2
XRzp out1n zp vss rppd w=1u l=10u b=0 m=1
XCcp zp outp cap_cmim w=18.26u l=18.26u m=1
XRzn out1p zn vss rppd w=1u l=10u b=0 m=1
XCcn zn outn cap_cmim w=18.26u l=18.26u m=1

* start-up, pulls out1 down only while both outputs are low
XMSp1 out1p outp sp vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMSp2 sp outn vss vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMSn1 out1n outp sn vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XMSn2 sn outn vss vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends stage2
