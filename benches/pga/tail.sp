* Lory-split programmable-gain version: saturation margin of the stage-1 tail at each gain code
.include spice/core.spice
.include spice/lory_split.spice
.include spice/lory_split_pga.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice
.include benches/inc/gain_pins.spice

* Source at its common mode, zero input, 50 ohm per side
vsigp srcp 0 0.9
vsign srcn 0 0.9
rsigp srcp sigp 50
rsign srcn sign 50

xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u

* Copy the tail cascode (Mtc) and sink (Mt) of stage1 at their terminal voltages.
* The extraction renumbers the core's devices, so the saturation voltages are read on the
* copies. The tail nets keep the names that the extraction's match gives them, which exist
* only in the extracted core, so the bench fails on the schematic.
etail tail 0 xdut.xcore.xstage1_tail 0 1
etx tx 0 xdut.xcore.xstage1_tx 0 1
evbtc vbtc 0 xdut.vbtc 0 1
evbt vbt 0 xdut.vbt 0 1
xcascode tail vbtc tx 0 sg13_lv_nmos w=60.5u l=0.5u ng=11
xsink tx vbt 0 0 sg13_lv_nmos w=121u l=2u ng=22

.control
set num_threads=1
op

* Margins above the saturation voltage
let margin_mv = (v(tail) - v(tx) - @n.xcascode.nsg13_lv_nmos[vdss])*1e3
let sink_margin_mv = (v(tx) - @n.xsink.nsg13_lv_nmos[vdss])*1e3
let tail_v = v(tail)
let tx_v = v(tx)

* Check that both copies carry the tail current, which they do only on the right nets
let cascode_ua = @n.xcascode.nsg13_lv_nmos[ids]*1e6
let sink_ua = @n.xsink.nsg13_lv_nmos[ids]*1e6
let gap = abs(cascode_ua - sink_ua)
if gap > 0.05*sink_ua
  echo Error: the tail copies carry $&cascode_ua uA and $&sink_ua uA
end
if sink_ua < 1
  echo Error: the tail copies carry no current
end
print margin_mv sink_margin_mv tail_v tx_v cascode_ua sink_ua
.endc
.end
