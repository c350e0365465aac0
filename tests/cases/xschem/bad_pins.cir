* bad_pins: a MOS with three nets
.subckt bad_pins d g s
XM1 d g s sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends bad_pins
