* ota5t_cpara: the wire load at half its source value
.subckt ota5t vdd vss inp inn out vbn
*.PININFO vdd:B vss:B inp:B inn:B out:B vbn:B
XM1 x inp tail vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2 out inn tail vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM5 tail vbn vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
XM3 x x vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XM4 out x vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XR1 out mid vss rppd w=1u l=10u m=1 b=0
XC1 mid vss cap_cmim w=10u l=10u m=1
XCP1 out vss cparasitic C=10f
.ends
