* Set input offset per code, and DAC switches with set currents
* zero, lsb_up, lsb_down, steer0 to steer4, iset0 to iset4 and iset_fixed come from the test
.param code=16
.lib cornerMOSlv.lib mos_tt
vsupply vdd 0 1.2
vref vref 0 0.6

* Output three times the offset, with its own slope on either side of code 16
bout od 0 v = {3*(zero + (code >= 16 ? lsb_up : lsb_down)*(code - 16))}
eoutp outp vref od 0 0.5
eoutn outn vref od 0 -0.5

* Switches under the names the bench probes, each pair passing its set current
* to trimp when steered there, else to trimn
.subckt fake_trimdac vdd
vtrimp trimp 0 0.95
vtrimn trimn 0 0.95
xmsp0 trimp gp0 u0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsn0 trimn gn0 u0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsp1 trimp gp1 u1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsn1 trimn gn1 u1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsp2 trimp gp2 u2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsn2 trimn gn2 u2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsp3 trimp gp3 u3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsn3 trimn gn3 u3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsp4 trimp gp4 u4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsn4 trimn gn4 u4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmsf trimn 0 uf vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
iset0 vdd u0 {iset0}
iset1 vdd u1 {iset1}
iset2 vdd u2 {iset2}
iset3 vdd u3 {iset3}
iset4 vdd u4 {iset4}
iset_fixed vdd uf {iset_fixed}
vgp0 gp0 0 {1.2*(1 - steer0)}
vgn0 gn0 0 {1.2*steer0}
vgp1 gp1 0 {1.2*(1 - steer1)}
vgn1 gn1 0 {1.2*steer1}
vgp2 gp2 0 {1.2*(1 - steer2)}
vgn2 gn2 0 {1.2*steer2}
vgp3 gp3 0 {1.2*(1 - steer3)}
vgn3 gn3 0 {1.2*steer3}
vgp4 gp4 0 {1.2*(1 - steer4)}
vgn4 gn4 0 {1.2*steer4}
.ends
.subckt fake_core vdd
xtrimdac vdd fake_trimdac
.ends
.subckt fake_dut vdd
xcore vdd fake_core
.ends
xdut vdd fake_dut
