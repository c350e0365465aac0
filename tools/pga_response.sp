* Lory-split programmable-gain version closed-loop response
.include spice/core.spice
.include spice/lory_split_pga.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice
.include benches/inc/gain_pins.spice

* Differential source about 0.9 V, 50 ohm per side
vsigp srcp 0 dc 0.9 ac 0.5
vsign srcn 0 dc 0.9 ac -0.5
rsigp srcp sigp 50
rsign srcn sign 50

xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(outp) v(outn) v(sigp) v(sign)
ac dec 40 10k 1g
* Response from the version's source pins, so the 50 ohm source is not counted
let response = (v(outp) - v(outn))/(v(sigp) - v(sign))
let response_db = db(response)
let response_deg = 180/pi*cph(response)

* Gain at 10 kHz, peaking and the -3 dB frequency
meas ac low_db find response_db at=10k
meas ac peak_db max response_db
let peaking_db = peak_db - low_db
let corner_db = low_db - 3
meas ac bandwidth_hz when response_db=corner_db fall=1
let bandwidth_mhz = bandwidth_hz/1e6
set wr_singlescale
set wr_vecnames
wrdata response.txt response_db response_deg
print low_db peaking_db bandwidth_mhz
.endc
.end
