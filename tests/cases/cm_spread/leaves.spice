** Two leaves with a wire load, as xschem writes them
.subckt first vdd vss a b
XM1 a b vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XR1 a b vss rppd w=1u l=2u m=1 b=0
XC1 a vss cparasitic C=5f
.ends
.subckt second vdd vss a
XM2 a a vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
XC2 a vss cap_cmim w=5u l=5u m=1
.ends
