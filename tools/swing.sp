* Lory-split output common mode against swing
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

* Amplifier in the gain-2 network, the input set by the parameter vid
xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1
op

* Swing per side, common mode less vref, and the lower output
let swing_mv = (v(outp) - v(outn))/2*1e3
let cm_mv = ((v(outp) + v(outn))/2 - v(vref))*1e3
let low_v = v(outn)
if v(outp) < low_v
  let low_v = v(outp)
end
print swing_mv cm_mv low_v
.endc
.end
