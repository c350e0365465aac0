* Lory-split trim DAC span and LSB
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

* Amplifier in the gain-2 network, zero differential input
xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1

* Solve the end codes, then zero trim, input-referred through the noise gain of 3
foreach c 0 31 16
  alterparam code = $c
  reset
  op
  let offset = (v(outp) - v(outn))/3*1e3
  set offset_{$c} = "$&offset"
end

* Ranges either way of code 16, measured along the DAC's own direction
let full_mv = $offset_31 - $offset_0
let lsb_mv = abs(full_mv)/31
let direction = 1
if full_mv < 0
  let direction = -1
end
let range_up_mv = direction*($offset_31 - $offset_16)
let range_down_mv = direction*($offset_16 - $offset_0)
let span_mv = range_up_mv
if range_down_mv < span_mv
  let span_mv = range_down_mv
end
let zero_uv = $offset_16*1e3

print span_mv lsb_mv range_up_mv range_down_mv zero_uv
.endc
.end
