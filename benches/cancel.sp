* Lory-split cancellation of the first-stage common-mode load
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/loop_breaks.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

* Inputs held at AC ground behind 1 GH chokes, so the differential loop is open
* above a few hertz and only the conductances at out1 remain
xnet sigp sign sump sumn outp outn 0 gain2_network
lbreakp sump inp 1g
lbreakn sumn inn 1g
cholp inp acg 1
choln inn acg 1
vacg acg 0 0.8

* Both out1 nodes forced at vrep, out1p driven, out1n held at AC ground
.param vforce=0.6
xdut vdd 0 inp inn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 o1p o1n vrepx lory_split_out1
vforcep o1p 0 dc {vforce} ac 1
vforcen o1n 0 dc {vforce} ac 0

.control
set num_threads=1

* Read vrep, which the bias sets whatever out1 does, then force both nodes there
op
let vrep_v = v(vrepx)
alterparam vforce = $&vrep_v
reset

* At 100 Hz the Miller capacitors carry under 0.5 % of the out1 current
ac lin 1 100 100
let self_us = -real(i(vforcep))*1e6
let cross_us = -real(i(vforcen))*1e6

* The cross current has the sign of positive feedback only when the pair cancels
let cancel = cross_us/self_us
print cancel self_us cross_us
.endc
.end
