* stage1: NMOS input pair folded into cascoded PMOS loads
.subckt stage1 vdd vss inp inn out1p out1n vbn vbnc vbt vbtc vbp vbpc vcmfb1 trimp trimn
* input pair, 27 uA each; drains at the fold nodes, so its VDS no longer depends
* on out1, and 4 um2 sets the offset sigma and keeps Cin near 45 fF
XM1 trimn inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XM2 trimp inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
* cascoded tail, 5.5 x the vbt unit at low density; its output conductance would
* otherwise close a positive loop through the gain-2 network's input common mode
XMtc tail vbtc tx vss sg13_lv_nmos w=60.5u l=0.5u ng=11 m=1
XMt tx vbt vss vss sg13_lv_nmos w=121u l=2u ng=22 m=1

* fixed load part, 2.75 x the PMOS bias unit, netted against pair, sink and DAC
XMLfp trimp vbp vdd vdd sg13_lv_pmos w=44u l=1u ng=4 m=1
* controlled part, 1.375 x the cmfb1 diode, about a third of the load
XMLcp trimp vcmfb1 vdd vdd sg13_lv_pmos w=22u l=1u ng=2 m=1
* folding cascode, wide for a low VSG, since VSG2 leaves only 0.45 V at ff_hot
XMCp out1p vbpc trimp vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
XMLfn trimn vbp vdd vdd sg13_lv_pmos w=44u l=1u ng=4 m=1
XMLcn trimn vcmfb1 vdd vdd sg13_lv_pmos w=22u l=1u ng=2 m=1
XMCn out1n vbpc trimn vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1

* cascoded NMOS sinks, 2 x the bias unit, 20 uA into each out1
XMNcp out1p vbnc np vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMNp np vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMNcn out1n vbnc nn vss sg13_lv_nmos w=8u l=1u ng=2 m=1
XMNn nn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1

* common-mode load: four diode units against three cross-coupled units, all at
* VSG2, so the cancellation is 3/4 of the diodes by geometry at every corner;
* it lowers the out1 common-mode impedance about tenfold for a few dB of gain
XMDp1 out1p out1p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMDp2 out1p out1p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMDp3 out1p out1p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMDp4 out1p out1p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMXp1 out1p out1n vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMXp2 out1p out1n vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMXp3 out1p out1n vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMDn1 out1n out1n vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMDn2 out1n out1n vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMDn3 out1n out1n vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMDn4 out1n out1n vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMXn1 out1n out1p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMXn2 out1n out1p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1
XMXn3 out1n out1p vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=1

.ends stage1
