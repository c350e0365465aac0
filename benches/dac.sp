* Lory-split trim DAC span and step
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

* Amplifier in the gain-2 network, inputs shorted at the source
xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1

* Solve the end codes and zero trim
foreach c 0 16 31
  alterparam code = $c
  reset
  op
  let offset = (v(outp) - v(outn))/3*1e3
  set offset_{$c} = "$&offset"
  let dacp = @n.xdut.xcore.xtrimdac.xmsp4.nsg13_lv_pmos[ids]
  print dacp
end

* Input-referred ranges either way of code 16
let range_up_mv = $offset_31 - $offset_16
let range_down_mv = $offset_16 - $offset_0
let span_mv = abs(range_up_mv)
if abs(range_down_mv) < span_mv
  let span_mv = abs(range_down_mv)
end
let lsb_mv = ($offset_31 - $offset_0)/31
print range_up_mv range_down_mv span_mv lsb_mv
.endc
.end
