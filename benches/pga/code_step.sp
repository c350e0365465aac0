* Lory-split programmable-gain version: output after a gain-code change
.include spice/core.spice
.include spice/lory_split.spice
.include spice/lory_split_pga.spice
.include benches/inc/supply.spice
.include benches/inc/trims.spice

* Source held at 50 mV differential, 50 ohm per side
vsigp srcp 0 0.925
vsign srcn 0 0.875
rsigp srcp sigp 50
rsign srcn sign 50

* Gain pins from a home code to the code of gain at 100 ns and back at 700 ns, 1 ns edges from
* vdd. Home is gain 1, or gain 8 when gain is 1, so that every code is the new code of an edge.
.param gain=8
vg1 g1 0 pwl(0 {gain == 1 ? vdd : 0} 100n {gain == 1 ? vdd : 0} 101n {gain > 3 ? vdd : 0}
+ 700n {gain > 3 ? vdd : 0} 701n {gain == 1 ? vdd : 0})
vg0 g0 0 pwl(0 {gain == 1 ? vdd : 0} 100n {gain == 1 ? vdd : 0} 101n {(gain == 2 || gain == 8) ? vdd : 0}
+ 700n {(gain == 2 || gain == 8) ? vdd : 0} 701n {gain == 1 ? vdd : 0})

* Ideal ratio of the two plateaus as a node, since the control block cannot read a parameter
videal ideal 0 {gain == 1 ? 0.125 : gain}

xdut vdd 0 sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0 lory_split_pga
xcloadp outp 0 cap_cmim w=25.77u l=25.77u
xcloadn outn 0 cap_cmim w=25.77u l=25.77u

.control
set num_threads=1
save v(outp) v(outn) v(ideal)
tran 0.2n 1300n
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2

* Final values from the last 50 ns of each plateau, at the code of gain and back at home
meas tran final_code avg vod from=650n to=700n
meas tran final_back avg vod from=1250n to=1300n
meas tran cm_final_code avg vcm from=650n to=700n
meas tran cm_final_back avg vcm from=1250n to=1300n

* A plateau whose final value does not follow the code means that the pins do not reach the
* network, and every error below would read zero
meas tran ratio_ideal find v(ideal) at=0
let ratio = final_code/final_back
if abs(ratio/ratio_ideal - 1) > 0.1
  echo Error: the output moves by $&ratio times at a code change of $&ratio_ideal times
end

* Error 200 ns after each pin edge, in % of the new final value
meas tran out_code find vod at=300n
meas tran out_back find vod at=900n
let err_code_pct = abs(out_code - final_code)/abs(final_code)*100
let err_back_pct = abs(out_back - final_back)/abs(final_back)*100

* An output that still moves by more than 0.1 % over its final window has not settled on its
* plateau, and its final value is wrong, so that edge is given the whole step (100 %)
meas tran drift_code pp vod from=650n to=700n
meas tran drift_back pp vod from=1250n to=1300n
let drift_code_pct = drift_code/abs(final_code)*100
let drift_back_pct = drift_back/abs(final_back)*100
if drift_code_pct > 0.1
  let err_code_pct = 100
end
if drift_back_pct > 0.1
  let err_back_pct = 100
end
let code_step_pct = err_code_pct
if err_back_pct > code_step_pct
  let code_step_pct = err_back_pct
end

* Largest common-mode excursion from its final value in the 200 ns after each edge
let cm_dev_code = abs(vcm - cm_final_code)
let cm_dev_back = abs(vcm - cm_final_back)
meas tran cm_peak_code max cm_dev_code from=100n to=300n
meas tran cm_peak_back max cm_dev_back from=700n to=900n
let cm_code_mv = cm_peak_code*1e3
let cm_back_mv = cm_peak_back*1e3
print code_step_pct err_code_pct err_back_pct drift_code_pct drift_back_pct cm_code_mv cm_back_mv
.endc
.end
