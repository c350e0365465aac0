* inv_garbled: an ideal resistor where XM2 should be
.subckt inv vdd vss in out
*.PININFO vdd:B vss:B in:B out:B
XM1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
R2 out vss 1k
.ends
