* inv_units: the same netlist with values in other spellings
.subckt inv vdd vss in out
XM1 out in vdd vdd sg13_lv_pmos w=2e-6 l=130n ng=2 m=1
XM2 out in vss vss sg13_lv_nmos W=1.0u L=0.13U ng=1 m=1
.ends
.end
