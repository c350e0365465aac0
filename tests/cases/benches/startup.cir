* Amplifier whose common-mode errors ramp in over 4 us to a set value for each case
.subckt startup_amp vdd vss inp inn outp outn vref
.param err1={err1_plain + (err1_clamped - err1_plain)*clamp + (err1_late - err1_plain)*source_delay/2u}
.param err2={err2_plain + (err2_clamped - err2_plain)*clamp + (err2_late - err2_plain)*source_delay/2u}
vrep vrep vss 0.5
bcm1 cm1 vss v = v(vrep) + {err1}*min(time/4u, 1)
bcm2 cm2 vss v = v(vref) + {err2}*min(time/4u, 1)
eout1p out1p cm1 inp inn 5
eout1n out1n cm1 inp inn -5
eoutp outp cm2 inp inn 1
eoutn outn cm2 inp inn -1
.ends startup_amp

xdut vdd 0 sump sumn outp outn vref startup_amp
rinp sigp sump 15k
rinn sign sumn 15k
rbias ibias 0 10k
