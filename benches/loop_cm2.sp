* Lory-split common-mode loop 2, Tian injection at vcmfb2
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/loop_breaks.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

* Break between the error amplifier output (x) and the controlled load gates (y)
.param vinj=0 iinj=0
xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 x y lory_split_cm2
xnet sigp sign sump sumn outp outn 0 gain2_network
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
