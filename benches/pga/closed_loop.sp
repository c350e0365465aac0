* Lory-split programmable-gain version: closed-loop DC transfer at each gain code
.include spice/core.spice
.include spice/lory_split.spice
.include spice/lory_split_pga.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice
.include benches/inc/gain_pins.spice

* Source at -400/gain, 0 and +400/gain mV differential (side = -1, 0, 1), so that each output
* swings 200 mV about vref at full swing; 50 ohm per side
.param side=0
vsigp srcp 0 {0.9 + side*0.2/gain}
vsign srcn 0 {0.9 - side*0.2/gain}
rsigp srcp sigp 50
rsign srcn sign 50

* Ideal gain as a node, since the control block cannot read a parameter
videal ideal 0 {gain}

xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga

.control
set num_threads=1

* Solve each input, keeping results in variables across plots
foreach level -1 0 1
  alterparam side = $level
  reset
  op
  let vid = v(sigp) - v(sign)
  let vod = v(outp) - v(outn)
  let err = abs(vod - v(ideal)*vid)*1e3
  let cm = ((v(outp) + v(outn))/2 - v(vref))*1e3
  set vid_{$level} = "$&vid"
  set vod_{$level} = "$&vod"
  set err_{$level} = "$&err"
  set cm_{$level} = "$&cm"
end
let gain_ideal = v(ideal)

* Slope between the two full-swing points against the ideal ratio
let slope = ($vod_1 - $vod_-1)/($vid_1 - $vid_-1)
let gain_err_pct = (slope/gain_ideal - 1)*100
let gain_err_abs_pct = abs(gain_err_pct)

* Worst output error against gain x vid, and the common-mode error at zero input
let out_err_mv = $err_-1
if $err_0 > out_err_mv
  let out_err_mv = $err_0
end
if $err_1 > out_err_mv
  let out_err_mv = $err_1
end
let cm_zero_mv = $cm_0
if abs(cm_zero_mv) > out_err_mv
  let out_err_mv = abs(cm_zero_mv)
end

* Larger common-mode error of the two swings
let cm_m200_mv = $cm_-1
let cm_p200_mv = $cm_1
let cm_swing_mv = abs(cm_m200_mv)
if abs(cm_p200_mv) > cm_swing_mv
  let cm_swing_mv = abs(cm_p200_mv)
end
print gain_err_abs_pct gain_err_pct out_err_mv cm_zero_mv cm_m200_mv cm_p200_mv cm_swing_mv
.endc
.end
