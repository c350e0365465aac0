* Lory-split start-up of both common-mode loops
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/trims.spice

* Supply and bias ramp from 0 in 1 us; the source common mode starts after a delay
.param source_delay=0 vdd_ramp=1u
vdd vdd 0 pwl(0 0 {vdd_ramp} {vdd})
ibias vdd ibias pwl(0 0 {vdd_ramp} 10u)
vref vref 0 pwl(0 0 {vdd_ramp} 0.6)
vsigp srcp 0 pwl(0 0 {source_delay + 1n} 0 {source_delay + 1u} 0.9)
vsign srcn 0 pwl(0 0 {source_delay + 1n} 0 {source_delay + 1u} 0.9)
rsigp srcp sigp 50
rsign srcn sign 50

* Clamp that holds the outputs at 0 V for the first 2 us when enabled
.param clamp=0
vclamp clampgate 0 pwl(0 {clamp*1.5} 2u {clamp*1.5} 2.01u 0)
xclampp outp clampgate 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xclampn outn clampgate 0 0 sg13_lv_nmos w=20u l=0.13u ng=4

xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1
save v(outp) v(outn) v(vref) v(xdut.out1p) v(xdut.out1n) v(xdut.vrep)

* Run the three power-up cases, keeping the errors across plots
* 1 plain ramp, 2 outputs clamped to 0 V, 3 source common mode 2 us late
foreach case 1 2 3
  alterparam clamp = 0
  alterparam source_delay = 0
  if $case = 2
    alterparam clamp = 1
  end
  if $case = 3
    alterparam source_delay = 2u
  end
  reset
  tran 2n 5u uic
  let cm1 = abs((v(xdut.out1p) + v(xdut.out1n))/2 - v(xdut.vrep))*1e3
  let cm2 = abs((v(outp) + v(outn))/2 - v(vref))*1e3
  meas tran cm1_end find cm1 at=5u
  meas tran cm2_end find cm2 at=5u
  set cm1_{$case} = "$&cm1_end"
  set cm2_{$case} = "$&cm2_end"
end

* Worst case of the three
let cm1_err_mv = $cm1_1
let cm2_err_mv = $cm2_1
if $cm1_2 > cm1_err_mv
  let cm1_err_mv = $cm1_2
end
if $cm1_3 > cm1_err_mv
  let cm1_err_mv = $cm1_3
end
if $cm2_2 > cm2_err_mv
  let cm2_err_mv = $cm2_2
end
if $cm2_3 > cm2_err_mv
  let cm2_err_mv = $cm2_3
end
let cm1_plain_mv = $cm1_1
let cm1_clamped_mv = $cm1_2
let cm1_late_mv = $cm1_3
let cm2_plain_mv = $cm2_1
let cm2_clamped_mv = $cm2_2
let cm2_late_mv = $cm2_3
print cm1_err_mv cm2_err_mv cm1_plain_mv cm1_clamped_mv cm1_late_mv cm2_plain_mv cm2_clamped_mv cm2_late_mv
.endc
.end
