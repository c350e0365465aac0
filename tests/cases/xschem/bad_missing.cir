* bad_missing: no ng, which the symbol would fill in by itself
.subckt bad_missing d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u m=1
.ends bad_missing
