* Common-mode loop on outn only, with outp left undriven
.param vid=0
vref vref 0 0.6
coutn outn 0 1p
gdampn outn vref outn vref {2*zeta_z*omega_z*1e-12}
gsensen 0 w outn vref {omega_z*1e-12}
cint w 0 1p
gpulln outn 0 w 0 {omega_z*1e-12}
