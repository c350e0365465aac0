* Lory-split core trim span through the core's pins
.include benches/inc/core_bias.spice
.include benches/inc/trims.spice

* Core alone, with the cmfb1 output driving the stage-1 load gates
xdut vdd 0 inp inn out1p out1n vbn ibias vbt vbtc vbp vbpc vrep vbdac vbpt vcmfb1 vcmfb1
+ trim4 trim3 trim2 trim1 trim0 core

* Servo that nulls out1p - out1n with the differential input, about the
* input common mode of the gain-2 bench, (0.9 x 30k + 0.6 x 15k) / 45k
vcm cm 0 0.8
evid vid 0 out1n out1p 30
einp inp cm vid 0 0.5
einn inn cm vid 0 -0.5

.control
set num_threads=1

* Solve the end codes, then zero trim; the input offset is minus the nulling input
foreach c 0 31 16
  alterparam code = $c
  reset
  op
  let offset = -v(vid)*1e3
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
