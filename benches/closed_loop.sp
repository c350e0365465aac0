* Lory-split closed-loop DC transfer
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

* Amplifier in the gain-2 network
xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1

* Solve each input, keeping results in variables across plots
foreach vin -0.2 0 0.2
  alterparam vid = $vin
  reset
  op
  let err = abs(v(outp) - v(outn) - 2*(v(sigp) - v(sign)))*1e3
  let cm = ((v(outp) + v(outn))/2 - v(vref))*1e3
  set err_{$vin} = "$&err"
  set cm_{$vin} = "$&cm"
end

* Worst differential error, and the common-mode error at zero input
let out_err_mv = $err_-0.2
if $err_0 > out_err_mv
  let out_err_mv = $err_0
end
if $err_0.2 > out_err_mv
  let out_err_mv = $err_0.2
end
let cm_zero_mv = $cm_0
let cm_zero_abs_mv = abs(cm_zero_mv)
if abs(cm_zero_mv) > out_err_mv
  let out_err_mv = abs(cm_zero_mv)
end
let cm_m200_mv = $cm_-0.2
let cm_p200_mv = $cm_0.2

* Larger common-mode error of the two swings
let cm_swing_mv = abs(cm_m200_mv)
if abs(cm_p200_mv) > cm_swing_mv
  let cm_swing_mv = abs(cm_p200_mv)
end
print out_err_mv cm_zero_mv cm_zero_abs_mv cm_m200_mv cm_p200_mv cm_swing_mv
.endc
.end
