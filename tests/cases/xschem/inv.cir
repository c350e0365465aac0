* inv: static CMOS inverter
.subckt inv vdd vss in out
* PMOS at twice the NMOS width
* to balance the two edges
XM1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
* minimum length, one finger
XM2 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends inv
