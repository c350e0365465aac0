* Lory-split programmable-gain version: input-referred noise at 1 MHz, network included
.include spice/core.spice
.include spice/lory_split.spice
.include spice/lory_split_pga.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice
.include benches/inc/gain_pins.spice

* One differential source split onto sigp and sign by noiseless controlled sources, common
* mode 0.9 V. The 50 ohm source resistors are made noiseless, so that the figure is the
* version's own.
vsig sig 0 dc 0 ac 1
vcm cm 0 0.9
esrcp srcp cm sig 0 0.5
esrcn srcn cm sig 0 -0.5
rsigp srcp sigp 50 noisy=0
rsign srcn sign 50 noisy=0

xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
* Operating point first, so that a missing output node is an error
op
let out_dc = v(outp) - v(outn)
noise v(outp,outn) vsig dec 10 100k 10meg
setplot noise1

* ngspice refers the output density to vsig through the whole closed-loop gain; a dead
* amplifier has no gain to refer its noise through
let gain_1meg = onoise_spectrum[10]/inoise_spectrum[10]
let vin_nv = inoise_spectrum[10]*1e9
let vout_nv = onoise_spectrum[10]*1e9
let freq_check = frequency[10]
print vin_nv vout_nv gain_1meg freq_check
.endc
.end
