* bad_netcase: the supply port VDD, wired as vdd
.subckt bad_netcase VDD vss in out
XM1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM2 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends bad_netcase
