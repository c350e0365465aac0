* Amplifier without first-stage output nodes
.subckt startup_amp vdd vss inp inn outp outn vref
vrep vrep vss 0.5
eoutp outp vref inp inn 1
eoutn outn vref inp inn -1
.ends startup_amp

xdut vdd 0 sump sumn outp outn vref startup_amp
rinp sigp sump 15k
rinn sign sumn 15k
rbias ibias 0 10k
