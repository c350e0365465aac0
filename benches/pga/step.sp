* Lory-split programmable-gain version: 800 mV differential output step at each gain code
.include spice/core.spice
.include spice/lory_split.spice
.include spice/lory_split_pga.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice
.include benches/inc/gain_pins.spice

* Source steps from -400/gain to +400/gain mV at 100 ns and back at 400 ns, 1 ns edges, 50 ohm
.param half={0.2/gain}
vsigp srcp 0 pwl(0 {0.9-half} 100n {0.9-half} 101n {0.9+half} 400n {0.9+half} 401n {0.9-half})
vsign srcn 0 pwl(0 {0.9+half} 100n {0.9+half} 101n {0.9-half} 400n {0.9-half} 401n {0.9+half})
rsigp srcp sigp 50
rsign srcn sign 50

xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u
.control
set num_threads=1
save v(outp) v(outn)
tran 0.1n 700n
let vod = v(outp) - v(outn)

* Final values from the last 50 ns of each plateau
meas tran final_rise avg vod from=350n to=400n
meas tran final_fall avg vod from=650n to=700n
let err_rise = abs(vod - final_rise)
let err_fall = abs(vod - final_fall)

* Last exit from 0.1 % of the 800 mV step, after each input edge
meas tran exit_rise when err_rise=0.8m cross=last from=100n to=400n
meas tran exit_fall when err_fall=0.8m cross=last from=400n to=700n
let settle_rise_ns = (exit_rise - 100n)*1e9
let settle_fall_ns = (exit_fall - 400n)*1e9

* An output that still moves by more than the band over its final window has not settled on its
* plateau, and its final value is wrong, so that edge is given the whole plateau (300 ns)
meas tran drift_rise pp vod from=350n to=400n
meas tran drift_fall pp vod from=650n to=700n
if drift_rise > 0.8m
  let settle_rise_ns = 300
end
if drift_fall > 0.8m
  let settle_fall_ns = 300
end
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_ns
  let settle_ns = settle_fall_ns
end
print settle_ns settle_rise_ns settle_fall_ns
.endc
.end
