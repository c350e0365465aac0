* ota5t: five-transistor OTA with an RC output load
.subckt ota5t vdd vss inp inn out vbn
* input pair, L = 0.5 um for matching
XM1 x inp tail vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2 out inn tail vss sg13_lv_nmos w=2u l=0.5u ng=2 m=1
* tail, 4x the bias device
XM5 tail vbn vss vss sg13_lv_nmos w=4u l=1u ng=4 m=1
* mirror load
XM3 x x vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XM4 out x vdd vdd sg13_lv_pmos
+ w=4u l=0.5u ng=2 m=1
* series RC on the output, about 3.5 kOhm and 150 fF
XR1 out mid vss rppd w=1u l=10u b=0 m=1
XC1 mid vss cap_cmim w=10u l=10u m=1
* wire load estimate
XCP1 out vss cparasitic C=20f
.ends ota5t
