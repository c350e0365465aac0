* inv_dropped: XM2 dropped out of the netlist
.subckt inv vdd vss in out
*.PININFO vdd:B vss:B in:B out:B
XM1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
.ends
