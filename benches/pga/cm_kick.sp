* Lory-split programmable-gain version: common-mode kick at the outputs
.include spice/core.spice
.include spice/lory_split.spice
.include spice/lory_split_pga.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice
.include benches/inc/gain_pins.spice

* DC point: the control block steps vid, which sets the output swing per side here, so the
* source difference is 2 vid/gain (at gain 2 it equals vid, as in the amplifier's bench)
.param vid=0 swing={vid}
vsigp srcp 0 {0.9 + swing/gain}
vsign srcn 0 {0.9 - swing/gain}
rsigp srcp sigp 50
rsign srcn sign 50

* Common-mode current step of 10 uA into each output at 100 ns, 1 ns edge
.param kick=10u
ikickp 0 outp pwl(0 0 100n 0 101n {kick})
ikickn 0 outn pwl(0 0 100n 0 101n {kick})

xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(outp) v(outn)

* Kick the loops at each DC point, keeping results in variables across plots
foreach vin -0.2 0 0.2
  alterparam vid = $vin
  reset
  tran 1n 1.5u
  let vcm = (v(outp) + v(outn))/2

* Final value from the last 100 ns, and the first excursion above it
  meas tran final avg vcm from=1.4u to=1.5u
  let rise = vcm - final
  meas tran first max rise from=100n to=1.5u
  meas tran first_at max_at rise from=100n to=1.5u

* Swing back below the final value after the first peak, none when it never crosses; the
* search stops where the final value's window starts, which would read a drift as swing-back
  meas tran back min rise from=$&first_at to=1.4u
  let kick_pct = -back/first*100
  if kick_pct < 0
    let kick_pct = 0
  end

* Last exit from 1 mV of the final value
  let err = abs(rise)
  meas tran exit when err=1m cross=last from=100n to=1.5u
  let settle_ns = (exit - 100n)*1e9

* A response still moving by more than the band at the end has no final value yet,
* so it gets the whole window
  meas tran drift pp vcm from=1.4u to=1.5u
  if drift > 1m
    let settle_ns = 1400
  end

* A common-mode kick moves both outputs alike. A differential swing larger than the first
* excursion means that one output does not follow, which is an error.
  let vod = v(outp) - v(outn)
  let split = vecmax(vod) - vecmin(vod)
  if split > first
    echo Error: the outputs split by $&split V under the kick at vid = $vin
  end
  set kick_{$vin} = "$&kick_pct"
  set settle_{$vin} = "$&settle_ns"
  set first_{$vin} = "$&first"
end

* Worst of the three DC points
let kick_m200_pct = $kick_-0.2
let kick_zero_pct = $kick_0
let kick_p200_pct = $kick_0.2
let kick_pct = kick_m200_pct
if kick_zero_pct > kick_pct
  let kick_pct = kick_zero_pct
end
if kick_p200_pct > kick_pct
  let kick_pct = kick_p200_pct
end
let settle_m200_ns = $settle_-0.2
let settle_zero_ns = $settle_0
let settle_p200_ns = $settle_0.2
let kick_settle_ns = settle_m200_ns
if settle_zero_ns > kick_settle_ns
  let kick_settle_ns = settle_zero_ns
end
if settle_p200_ns > kick_settle_ns
  let kick_settle_ns = settle_p200_ns
end
let first_zero_mv = $first_0*1e3
print kick_pct kick_settle_ns kick_m200_pct kick_zero_pct kick_p200_pct settle_m200_ns settle_zero_ns settle_p200_ns first_zero_mv
.endc
.end
