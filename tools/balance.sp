* Lory-split operating point and current balance of out1 and the outputs
.include spice/core.spice
.include spice/lory_split.spice
.include benches/inc/gain2_network.spice
.include benches/inc/drive.spice

* Amplifier in the gain-2 network, zero input; each output pin through a 0 V source
* so that the current into the network and load is measured, not inferred
xdut vdd 0 sump sumn pinp pinn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
vpinp pinp outp 0
vpinn pinn outn 0
xnet sigp sign sump sumn outp outn 0 gain2_network

.control
set num_threads=1
op

* Node voltages
let out1p_v = v(xdut.out1p)
let out1n_v = v(xdut.out1n)
let vrep_v = v(xdut.vrep)
let outp_v = v(outp)
let outn_v = v(outn)
let input_cm_v = (v(sump) + v(sumn))/2
let vcmfb1_v = v(xdut.vcmfb1)
let vcmfb2_v = v(xdut.vcmfb2)
let supply_ua = -i(vdd)*1e6
print out1p_v out1n_v vrep_v outp_v outn_v input_cm_v vcmfb1_v vcmfb2_v supply_ua

* Stage-1 output out1p: folding cascode and common-mode load in, sink and start-up out
let p1_fold_ua = @n.xdut.xcore.xstage1.xmcp.nsg13_lv_pmos[ids]*1e6
let p1_cmload_ua = (@n.xdut.xcore.xstage1.xmdp1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmdp2.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmdp3.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmdp4.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmxp1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmxp2.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmxp3.nsg13_lv_pmos[ids])*1e6
let p1_sink_ua = @n.xdut.xcore.xstage1.xmncp.nsg13_lv_nmos[ids]*1e6
let p1_startup_ua = @n.xdut.xstage2.xmsp1.nsg13_lv_pmos[ids]*1e6
let p1_residual_na = (p1_fold_ua + p1_cmload_ua - p1_sink_ua - p1_startup_ua)*1e3
print p1_fold_ua p1_cmload_ua p1_sink_ua p1_startup_ua p1_residual_na

* Stage-1 output out1n
let n1_fold_ua = @n.xdut.xcore.xstage1.xmcn.nsg13_lv_pmos[ids]*1e6
let n1_cmload_ua = (@n.xdut.xcore.xstage1.xmdn1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmdn2.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmdn3.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmdn4.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmxn1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmxn2.nsg13_lv_pmos[ids] + @n.xdut.xcore.xstage1.xmxn3.nsg13_lv_pmos[ids])*1e6
let n1_sink_ua = @n.xdut.xcore.xstage1.xmncn.nsg13_lv_nmos[ids]*1e6
let n1_startup_ua = @n.xdut.xstage2.xmsn1.nsg13_lv_pmos[ids]*1e6
let n1_residual_na = (n1_fold_ua + n1_cmload_ua - n1_sink_ua - n1_startup_ua)*1e3
print n1_fold_ua n1_cmload_ua n1_sink_ua n1_startup_ua n1_residual_na

* Output outp: driver in, load and output pin out
let po_driver_ua = @n.xdut.xstage2.xmpp.nsg13_lv_pmos[ids]*1e6
let po_load_ua = @n.xdut.xstage2.xmcp.nsg13_lv_nmos[ids]*1e6
let po_pin_ua = i(vpinp)*1e6
let po_residual_na = (po_driver_ua - po_load_ua - po_pin_ua)*1e3
print po_driver_ua po_load_ua po_pin_ua po_residual_na

* Output outn
let no_driver_ua = @n.xdut.xstage2.xmpn.nsg13_lv_pmos[ids]*1e6
let no_load_ua = @n.xdut.xstage2.xmcn.nsg13_lv_nmos[ids]*1e6
let no_pin_ua = i(vpinn)*1e6
let no_residual_na = (no_driver_ua - no_load_ua - no_pin_ua)*1e3
print no_driver_ua no_load_ua no_pin_ua no_residual_na
.endc
.end
