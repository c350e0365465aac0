* Lory-split trim DAC midscale step
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

* Amplifier in the gain-2 network, zero differential input
xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1

* Solve the midscale pair and the end codes of this sample, input-referred
foreach c 15 16 0 31
  alterparam code = $c
  reset
  op
  let offset = (v(outp) - v(outn))/3*1e3
  set offset_{$c} = "$&offset"
end

* Step from 15 to 16, where 15 units trade places with 16 others, over the
* sample's own mean step, so a gain error of the reference does not count
let full_mv = $offset_31 - $offset_0
let direction = 1
if full_mv < 0
  let direction = -1
end
let lsb_mv = abs(full_mv)/31
let step_mv = direction*($offset_16 - $offset_15)
let step_lsb = step_mv/lsb_mv
print step_lsb step_mv lsb_mv
.endc
.end
