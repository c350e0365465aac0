v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage1: NMOS input pair folded into cascoded PMOS loads} -100 -640 0 0 0.4 0.4 {}
T {Fixed load part, 2.9 x the PMOS bias unit, netted
against pair, sink and the DAC's cancelled common
part, and trimmed so that out1 sits on vrep over corners.} 620 -505 0 0 0.2 0.2 {layer=8}
T {Controlled part, 1.125 x the cmfb1 diode, a quarter
of the load. More loop transconductance costs
cmfb1 its margin at ff_cold.} 620 -445 0 0 0.2 0.2 {layer=8}
T {Folding cascode at L = 0.3 um, so its gate adds
little to the fold node and the fold pole stays clear
of the loop. Its VSG still leaves the fixed load
above saturation at ff_hot.} 580 -285 0 0 0.2 0.2 {layer=8}
T {Input pair, 27 uA each, drains at the fold
nodes. Short and wide for gm/Id near 20 at tt,
which sets most of the input noise. A larger
gate lowers the input pole and costs pm_dm
at ff_cold.} 630 145 0 0 0.2 0.2 {layer=8}
T {Cascoded tail, 2.75 x the vbt unit at low
density. Its output conductance would
otherwise close a positive loop through the
gain-2 network's input common mode.} 1100 230 0 0 0.2 0.2 {layer=8}
T {Cascoded NMOS sinks, 1.25 x the bias
unit, 12.5 uA out of each out1. Less sink
current lowers the fixed-load current and
the noise of both.} 490 265 0 0 0.2 0.2 {layer=8}
T {Common-mode load: four diode units against three
cross-coupled units, all at VSG2, so the cancellation
is 3/4 of the diodes by geometry at every corner.
It lowers the out1 common-mode impedance about
tenfold for a few dB of gain. Units of 0.3u/4.8u
keep W/L = 1/16 with a third of the gate area on
out1, for pm_dm.} 2160 -245 0 0 0.2 0.2 {layer=8}
N -100 -520 4060 -520 {lab=vdd}
N -100 460 1540 460 {lab=vss}
N 220 -450 220 -520 {lab=vdd}
N 220 -420 220 -450 {lab=vdd}
N -100 -420 180 -420 {lab=vbp}
N 220 -390 220 -340 {lab=trimn}
N 460 -450 460 -520 {lab=vdd}
N 460 -420 460 -450 {lab=vdd}
N 380 -420 420 -420 {lab=vcmfb1}
N 460 -390 460 -340 {lab=trimn}
N 220 -340 460 -340 {lab=trimn}
N 460 -340 900 -340 {lab=trimn}
N 460 -340 460 -270 {lab=trimn}
N -100 -240 420 -240 {lab=vbpc}
N 460 -240 465 -240 {lab=vdd}
N 465 -240 465 -285 {lab=vdd}
N 460 -210 460 30 {lab=out1n}
N -100 60 420 60 {lab=vbnc}
N 460 60 465 60 {lab=vss}
N 465 60 465 105 {lab=vss}
N 460 90 460 170 {lab=nn}
N -100 200 420 200 {lab=vbn}
N 460 200 460 230 {lab=vss}
N 460 230 460 460 {lab=vss}
N 900 30 900 -340 {lab=trimn}
N 820 60 860 60 {lab=inp}
N 900 60 905 60 {lab=vss}
N 905 60 905 105 {lab=vss}
N 900 90 900 130 {lab=tail}
N 1100 30 1100 -340 {lab=trimp}
N 1140 60 1180 60 {lab=inn}
N 1100 60 1095 60 {lab=vss}
N 1095 60 1095 105 {lab=vss}
N 1100 90 1100 130 {lab=tail}
N 900 130 1000 130 {lab=tail}
N 1000 130 1100 130 {lab=tail}
N 1000 190 1000 130 {lab=tail}
N 920 220 960 220 {lab=vbtc}
N 1000 220 1005 220 {lab=vss}
N 1005 220 1005 265 {lab=vss}
N 1000 250 1000 310 {lab=tx}
N 920 340 960 340 {lab=vbt}
N 1000 340 1000 370 {lab=vss}
N 1000 370 1000 460 {lab=vss}
N 1780 -450 1780 -520 {lab=vdd}
N 1780 -420 1780 -450 {lab=vdd}
N 1820 -420 1860 -420 {lab=vbp}
N 1780 -390 1780 -340 {lab=trimp}
N 1540 -450 1540 -520 {lab=vdd}
N 1540 -420 1540 -450 {lab=vdd}
N 1580 -420 1620 -420 {lab=vcmfb1}
N 1540 -390 1540 -340 {lab=trimp}
N 1100 -340 1540 -340 {lab=trimp}
N 1540 -340 1780 -340 {lab=trimp}
N 1540 -340 1540 -270 {lab=trimp}
N 1580 -240 1620 -240 {lab=vbpc}
N 1540 -240 1535 -240 {lab=vdd}
N 1535 -240 1535 -285 {lab=vdd}
N 1540 -210 1540 -100 {lab=out1p}
N 1540 -100 1540 30 {lab=out1p}
N 1580 60 1620 60 {lab=vbnc}
N 1540 60 1535 60 {lab=vss}
N 1535 60 1535 105 {lab=vss}
N 1540 90 1540 170 {lab=np}
N 1580 200 1620 200 {lab=vbn}
N 1540 200 1540 230 {lab=vss}
N 1540 230 1540 460 {lab=vss}
N 1540 -100 2080 -100 {lab=out1p}
N 2080 -100 2080 -300 {lab=out1p}
N 2080 -100 4240 -100 {lab=out1p}
N 2180 -450 2180 -520 {lab=vdd}
N 2180 -420 2180 -450 {lab=vdd}
N 2180 -390 2180 -300 {lab=out1p}
N 2140 -420 2140 -300 {lab=out1p}
N 2320 -450 2320 -520 {lab=vdd}
N 2320 -420 2320 -450 {lab=vdd}
N 2320 -390 2320 -300 {lab=out1p}
N 2280 -420 2280 -300 {lab=out1p}
N 2460 -450 2460 -520 {lab=vdd}
N 2460 -420 2460 -450 {lab=vdd}
N 2460 -390 2460 -300 {lab=out1p}
N 2420 -420 2420 -300 {lab=out1p}
N 2600 -450 2600 -520 {lab=vdd}
N 2600 -420 2600 -450 {lab=vdd}
N 2600 -390 2600 -300 {lab=out1p}
N 2560 -420 2560 -300 {lab=out1p}
N 2740 -450 2740 -520 {lab=vdd}
N 2740 -420 2740 -450 {lab=vdd}
N 2740 -390 2740 -300 {lab=out1p}
N 2700 -420 2700 -360 {lab=out1n}
N 2880 -450 2880 -520 {lab=vdd}
N 2880 -420 2880 -450 {lab=vdd}
N 2880 -390 2880 -300 {lab=out1p}
N 2840 -420 2840 -360 {lab=out1n}
N 3020 -450 3020 -520 {lab=vdd}
N 3020 -420 3020 -450 {lab=vdd}
N 3020 -390 3020 -300 {lab=out1p}
N 2980 -420 2980 -360 {lab=out1n}
N 2080 -300 2140 -300 {lab=out1p}
N 2140 -300 2180 -300 {lab=out1p}
N 2180 -300 2280 -300 {lab=out1p}
N 2280 -300 2320 -300 {lab=out1p}
N 2320 -300 2420 -300 {lab=out1p}
N 2420 -300 2460 -300 {lab=out1p}
N 2460 -300 2560 -300 {lab=out1p}
N 2560 -300 2600 -300 {lab=out1p}
N 2600 -300 2740 -300 {lab=out1p}
N 2740 -300 2880 -300 {lab=out1p}
N 2880 -300 3020 -300 {lab=out1p}
N 3220 -450 3220 -520 {lab=vdd}
N 3220 -420 3220 -450 {lab=vdd}
N 3220 -390 3220 -300 {lab=out1n}
N 3180 -420 3180 -300 {lab=out1n}
N 3360 -450 3360 -520 {lab=vdd}
N 3360 -420 3360 -450 {lab=vdd}
N 3360 -390 3360 -300 {lab=out1n}
N 3320 -420 3320 -300 {lab=out1n}
N 3500 -450 3500 -520 {lab=vdd}
N 3500 -420 3500 -450 {lab=vdd}
N 3500 -390 3500 -300 {lab=out1n}
N 3460 -420 3460 -300 {lab=out1n}
N 3640 -450 3640 -520 {lab=vdd}
N 3640 -420 3640 -450 {lab=vdd}
N 3640 -390 3640 -300 {lab=out1n}
N 3600 -420 3600 -300 {lab=out1n}
N 3780 -450 3780 -520 {lab=vdd}
N 3780 -420 3780 -450 {lab=vdd}
N 3780 -390 3780 -300 {lab=out1n}
N 3740 -420 3740 -360 {lab=out1p}
N 3920 -450 3920 -520 {lab=vdd}
N 3920 -420 3920 -450 {lab=vdd}
N 3920 -390 3920 -300 {lab=out1n}
N 3880 -420 3880 -360 {lab=out1p}
N 4060 -450 4060 -520 {lab=vdd}
N 4060 -420 4060 -450 {lab=vdd}
N 4060 -390 4060 -300 {lab=out1n}
N 4020 -420 4020 -360 {lab=out1p}
N 3180 -300 3220 -300 {lab=out1n}
N 3220 -300 3320 -300 {lab=out1n}
N 3320 -300 3360 -300 {lab=out1n}
N 3360 -300 3460 -300 {lab=out1n}
N 3460 -300 3500 -300 {lab=out1n}
N 3500 -300 3600 -300 {lab=out1n}
N 3600 -300 3640 -300 {lab=out1n}
N 3640 -300 3780 -300 {lab=out1n}
N 3780 -300 3920 -300 {lab=out1n}
N 3920 -300 4060 -300 {lab=out1n}
N 4060 -300 4140 -300 {lab=out1n}
N 4140 -300 4140 -140 {lab=out1n}
N 4140 -140 4240 -140 {lab=out1n}
C {iopin.sym} -100 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 460 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} -100 -130 0 0 {name=p4 lab=inn}
C {opin.sym} 4240 -100 0 0 {name=p5 lab=out1p}
C {opin.sym} 4240 -140 0 0 {name=p6 lab=out1n}
C {ipin.sym} -100 200 0 0 {name=p7 lab=vbn}
C {ipin.sym} -100 60 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -100 -40 0 0 {name=p9 lab=vbt}
C {ipin.sym} -100 -70 0 0 {name=p10 lab=vbtc}
C {ipin.sym} -100 -420 0 0 {name=p11 lab=vbp}
C {ipin.sym} -100 -240 0 0 {name=p12 lab=vbpc}
C {ipin.sym} -100 -100 0 0 {name=p13 lab=vcmfb1}
C {iopin.sym} 4240 -40 0 0 {name=p14 lab=trimp}
C {iopin.sym} 4240 -10 0 0 {name=p15 lab=trimn}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=14u l=0.25u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 1 {name=M2 model=sg13_lv_nmos spiceprefix=X w=14u l=0.25u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 220 0 0 {name=Mtc model=sg13_lv_nmos spiceprefix=X w=60.5u l=0.5u ng=11 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 340 0 0 {name=Mt model=sg13_lv_nmos spiceprefix=X w=121u l=2u ng=22 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -420 0 1 {name=MLfp model=sg13_lv_pmos spiceprefix=X w=47u l=1u ng=5 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -420 0 1 {name=MLcp model=sg13_lv_pmos spiceprefix=X w=18u l=1u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -240 0 1 {name=MCp model=sg13_lv_pmos spiceprefix=X w=11u l=0.3u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=MLfn model=sg13_lv_pmos spiceprefix=X w=47u l=1u ng=5 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -420 0 0 {name=MLcn model=sg13_lv_pmos spiceprefix=X w=18u l=1u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -240 0 0 {name=MCn model=sg13_lv_pmos spiceprefix=X w=11u l=0.3u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 1 {name=MNcp model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 1 {name=MNp model=sg13_lv_nmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=MNcn model=sg13_lv_nmos spiceprefix=X w=5u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MNn model=sg13_lv_nmos spiceprefix=X w=10u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -420 0 0 {name=MDp1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -420 0 0 {name=MDp2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -420 0 0 {name=MDp3 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -420 0 0 {name=MDp4 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -420 0 0 {name=MXp1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -420 0 0 {name=MXp2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -420 0 0 {name=MXp3 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -420 0 0 {name=MDn1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -420 0 0 {name=MDn2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -420 0 0 {name=MDn3 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -420 0 0 {name=MDn4 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 -420 0 0 {name=MXn1 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -420 0 0 {name=MXn2 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -420 0 0 {name=MXn3 model=sg13_lv_pmos spiceprefix=X w=0.3u l=4.8u ng=1 m=1}
C {lab_wire.sym} 700 -340 0 0 {name=l1 sig_type=std_logic lab=trimn}
C {lab_wire.sym} 1300 -340 0 0 {name=l2 sig_type=std_logic lab=trimp}
C {lab_wire.sym} 460 -100 0 0 {name=l3 sig_type=std_logic lab=out1n}
C {lab_wire.sym} 460 130 0 0 {name=l4 sig_type=std_logic lab=nn}
C {lab_wire.sym} 1540 150 0 0 {name=l5 sig_type=std_logic lab=np}
C {lab_wire.sym} 1060 130 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1000 290 0 0 {name=l7 sig_type=std_logic lab=tx}
C {lab_wire.sym} 3700 -300 0 0 {name=l8 sig_type=std_logic lab=out1n}
C {lab_pin.sym} 380 -420 0 0 {name=l9 sig_type=std_logic lab=vcmfb1}
C {lab_pin.sym} 465 -285 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 465 105 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 905 105 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 60 0 1 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1095 105 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l16 sig_type=std_logic lab=vbtc}
C {lab_pin.sym} 1005 265 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 340 0 0 {name=l18 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1860 -420 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -420 0 1 {name=l20 sig_type=std_logic lab=vcmfb1}
C {lab_pin.sym} 1620 -240 0 1 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1535 -285 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 60 0 1 {name=l23 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1535 105 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2700 -360 0 0 {name=l26 sig_type=std_logic lab=out1n}
C {lab_pin.sym} 2840 -360 0 0 {name=l27 sig_type=std_logic lab=out1n}
C {lab_pin.sym} 2980 -360 0 0 {name=l28 sig_type=std_logic lab=out1n}
C {lab_pin.sym} 3740 -360 0 0 {name=l29 sig_type=std_logic lab=out1p}
C {lab_pin.sym} 3880 -360 0 0 {name=l30 sig_type=std_logic lab=out1p}
C {lab_pin.sym} 4020 -360 0 0 {name=l31 sig_type=std_logic lab=out1p}
