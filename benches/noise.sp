* Lory-split input-referred noise of the open-loop amplifier
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice

* DC loop closed through 1 GH chokes and the inputs driven through 1 F, so the
* amplifier is open above a few hertz and the network's noise is blocked at its inputs
vsrcp srcp 0 0.9
vsrcn srcn 0 0.9
rsigp srcp sigp 50
rsign srcn sign 50
xnet sigp sign sump sumn outp outn 0 gain2_network
lbreakp sump inp 1g
lbreakn sumn inn 1g
cacp inp acp 1
cacn inn acn 1
vacn acn 0 0.8
vsig acp acn dc 0 ac 1

xdut vdd 0 inp inn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split

.control
set num_threads=1
* Operating point first, so that a missing output node is an error
op
let out_dc = v(outp) - v(outn)
noise v(outp,outn) vsig dec 10 100k 10meg
setplot noise1

* A dead amplifier has no gain to refer its noise through
let gain_1meg = onoise_spectrum[10]/inoise_spectrum[10]
let vin_nv = inoise_spectrum[10]*1e9
let freq_check = frequency[10]
print vin_nv freq_check
.endc
.end
