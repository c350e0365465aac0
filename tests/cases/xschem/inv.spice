* inv: netlist of the drawn inv.cir as xschem writes it
.subckt inv vdd vss in out
*.PININFO vdd:B vss:B in:B out:B
XM1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM2 out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
