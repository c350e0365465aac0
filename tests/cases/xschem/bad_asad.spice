* bad_asad: what xschem writes for the source if it were drawn anyway, without as
.subckt bad_asad d g s b
*.PININFO d:B g:B s:B b:B
XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
