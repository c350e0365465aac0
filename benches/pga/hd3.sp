* Lory-split programmable-gain version: HD3 at 800 mVpp differential output, 1 MHz, each gain code
.include spice/core.spice
.include spice/lory_split.spice
.include spice/lory_split_pga.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice
.include benches/inc/gain_pins.spice

* 400/gain mV peak differential at the source gives 400 mV peak at the output
vsigp srcp 0 sin(0.9 {0.2/gain} 1meg)
vsign srcn 0 sin(0.9 {-0.2/gain} 1meg)
rsigp srcp sigp 50
rsign srcn sign 50

xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 3u
let vod = v(outp) - v(outn)

* Fundamental and third harmonic over the last period, by correlation
let w = 2*pi*1meg
let s1 = vod*sin(w*time)
let c1 = vod*cos(w*time)
let s3 = vod*sin(3*w*time)
let c3 = vod*cos(3*w*time)
meas tran a1 integ s1 from=2u to=3u
meas tran b1 integ c1 from=2u to=3u
meas tran a3 integ s3 from=2u to=3u
meas tran b3 integ c3 from=2u to=3u
let fund_mv = 2e6*sqrt(a1^2 + b1^2)*1e3
let hd3_dbc = 20*log10(sqrt(a3^2 + b3^2)/sqrt(a1^2 + b1^2))
print hd3_dbc fund_mv
.endc
.end
