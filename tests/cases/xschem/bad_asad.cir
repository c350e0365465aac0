* bad_asad: junction area given by hand
.subckt bad_asad d g s b
XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.3p
.ends bad_asad
