* bad_model: a device from no kit on this machine
.subckt bad_model d g s b
XM1 d g s b nokit_nmos w=1u l=0.13u ng=1 m=1
.ends bad_model
