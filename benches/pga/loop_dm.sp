* Lory-split programmable-gain version: differential loop gain, Tian injection at the amplifier inputs
.include spice/core.spice
.include benches/inc/drive.spice
.include benches/inc/gain_pins.spice

* The version's blocks as in lory_split_pga, with a break between the tap tree (x) and the
* amplifier inputs (y)
.param vinj=0 iinj=0
xbias vdd 0 ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias
xcore vdd 0 yp yn out1p out1n vbn ibias vbt vbtc vbp vbpc vrep vbdac vbpt vcmfb1 vcmfb1 trim4 trim3 trim2 trim1 trim0 core
xstage2 vdd 0 out1p out1n outp outn vcmfb2 g1b gain1 stage2
xcmfb2 vdd 0 outp outn vref vbn vcmfb2 cmfb2
xnet vdd 0 sigp sign outp outn xp xn g1 g0 g1b gain1 pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u
vinjp xp yp dc 0 ac {vinj/2}
vinjn xn yn dc 0 ac {-vinj/2}
iinjp 0 xp dc 0 ac {iinj}
iinjn 0 xn dc 0 ac {-iinj}
.control
set num_threads=1

* Voltage injection, also gives the open-loop gain at the pins
alterparam vinj = 1
reset
ac dec 40 1k 2g
let vy = v(yp) - v(yn)
let vx = v(xp) - v(xn)
let iy = (i(vinjp) - i(vinjn))/2
let tv = -vx/vy
let admittance = iy/vy
let gain = (v(outp) - v(outn))/vy
set plot_voltage = $curplot

* Current injection at the same point
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 40 1k 2g
let v2 = v(xp) - v(xn)
set plot_current = $curplot

* Combine the two runs
setplot $plot_voltage
let zy = {$plot_current}.v2 * (1 + tv) * admittance
let loop = (tv - zy)/(1 + zy)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let gain_mag = db(gain)

meas ac gain_db find gain_mag at=1k
meas ac ugf_hz when gain_mag=0
let ugf_mhz = ugf_hz/1e6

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
print gain_db ugf_mhz pm_deg fc_mhz loop_dc rise_deg mm approach_deg
.endc
.end
