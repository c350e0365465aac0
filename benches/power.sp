* Lory-split quiescent supply power
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1
save i(vdd) v(vdd)
tran 1n 2u
let supply_mw = -i(vdd)*v(vdd)*1e3
meas tran total_mw avg supply_mw from=1u to=2u
.endc
.end
