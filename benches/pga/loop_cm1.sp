* Lory-split programmable-gain version: common-mode loop 1, Tian injection at vcmfb1
.include spice/core.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice
.include benches/inc/gain_pins.spice

* DC point: swing is the output swing per side, so the source difference is 2 swing/gain
.param swing=0
vsigp srcp 0 {0.9 + swing/gain}
vsign srcn 0 {0.9 - swing/gain}
rsigp srcp sigp 50
rsign srcn sign 50

* The version's blocks as in lory_split_pga, with vcmfb1 split into the
* cmfb1 output (x) and the stage-1 load gates (y)
.param vinj=0 iinj=0
xbias vdd 0 ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias
xcore vdd 0 sump sumn out1p out1n vbn ibias vbt vbtc vbp vbpc vrep vbdac vbpt x y trim4 trim3 trim2 trim1 trim0 core
xstage2 vdd 0 out1p out1n outp outn vcmfb2 g1b gain1 stage2
xcmfb2 vdd 0 outp outn vref vbn vcmfb2 cmfb2
xnet vdd 0 sigp sign outp outn sump sumn g1 g0 g1b gain1 pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u
vinj x y dc 0 ac {vinj}
iinj 0 x dc 0 ac {iinj}

.control
set num_threads=1

* Voltage injection
alterparam vinj = 1
reset
ac dec 40 1k 2g
let tv = -v(x)/v(y)
let admittance = i(vinj)/v(y)
set plot_voltage = $curplot

* Current injection at the same point
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 1k 2g
let v2 = v(x)
set plot_current = $curplot

* Combine the two runs
setplot $plot_voltage
let zy = {$plot_current}.v2 * (1 + tv) * admittance
let loop = (tv - zy)/(1 + zy)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)

* Find the margin at the loop crossover
meas ac loop_dc find loop_db at=1k
meas ac fc_hz when loop_db=0
meas ac phase_fc find loop_ph when loop_db=0
let fc_mhz = fc_hz/1e6
let pm_deg = 180 + phase_fc

* Find how far the phase rises above its 1 kHz value before the crossover
meas ac phase_dc find loop_ph at=1k
meas ac phase_peak max loop_ph from=1k to=$&fc_hz
let rise_deg = phase_peak - phase_dc

* A loop that starts near 180 degrees has positive feedback and no margin.
* A phase that rises above its low-frequency value means right-half-plane poles and no margin
* either, so the margin is reported as the negative of the rise. The 5 degrees pass the lead
* of a pole-zero doublet whose pole lies less than 19 % above its zero, while a right-half-plane
* pole lifts the phase by tens of degrees.
if abs(phase_dc) > 90
  let pm_deg = pm_deg - 360
else
  if rise_deg > 5
    let pm_deg = -rise_deg
  end
end

* Find the least |1 + T| over the band, and the phase's closest approach to -180 degrees
* wherever the loop gain is above 0 dB; 1000 degrees keeps the points below 0 dB out of it
let return_difference = mag(1 + loop)
let mm = vecmin(return_difference)
let above = loop_db gt 0
let approach = 180 + loop_ph + 1000*(1 - above)
let approach_deg = vecmin(approach)
print pm_deg fc_mhz loop_dc rise_deg mm approach_deg
.endc
.end
