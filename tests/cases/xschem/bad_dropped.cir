* bad_dropped: a parameter that the kit symbol does not print
.subckt bad_dropped d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1 nf=2
.ends bad_dropped
