v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: low-voltage cascode NMOS and PMOS bias, replica and DAC reference} 0 -720 0 0 0.4 0.4 {}
T {Wire loads, estimated} 2830 40 0 0 0.2 0.2 {layer=8}
T {ibias enters the cascode gate. Rn (27 kohm)
lifts it 0.27 V above vbn, which keeps the
stage-1 sinks saturated at ff_hot.} 20 -330 0 0 0.2 0.2 {layer=8}
T {Every vbn mirror device is at
L = 2 um, for matching in the
common-mode chain.} 20 165 0 0 0.2 0.2 {layer=8}
T {10 uA sink for the PMOS
cascode bias. Rp (25 kohm)
gives the PMOS gate step,
small enough that vbpc
leaves the sink cascode
XMN1c near saturation at
ss_cold.} 630 -180 0 0 0.2 0.2 {layer=8}
T {Replica of one stage-2 device,
1/5 width at 1/5 current
(40 uA), sets vrep for cmfb1.
Its 4.8 um2 keeps the stage-2
current within about 1.5 %
per sigma.} 835 -360 0 0 0.2 0.2 {layer=8}
T {DAC reference, a copy of the input
device with a fixed gate step.
10 uA into the diode side, a copy
of the PMOS bias unit.} 1205 -565 0 0 0.2 0.2 {layer=8}
T {About 29 mV of gate step at 10 uA,
and the LSB scales with it. Sized
so the span stays above 15 mV at
ss with bcs passives.} 1245 -300 0 0 0.2 0.2 {layer=8}
T {Wide for a low VGS, so MA keeps
VDS above VDSsat at ff_hot} 1245 -60 0 0 0.2 0.2 {layer=8}
T {Input-pair inversion level at
10 uA, with L = 2 um for area
and low DIBL} 1245 150 0 0 0.2 0.2 {layer=8}
T {32 DAC units, so each unit
carries 1/32 of the current step} 1645 -350 0 0 0.2 0.2 {layer=8}
T {The 10 uA is taken out at xb,
below the cascode, because the
unit diode leaves too little VSD
at vbdac for a cascoded source
at ff_hot.} 1645 -270 0 0 0.2 0.2 {layer=8}
T {Half of XMAc for about half
its current, so xb follows xa} 1645 -120 0 0 0.2 0.2 {layer=8}
T {Weak-inversion PMOS diode
for the cmfb1 tail, whose
VSD is only VSG2 - VSG(split)} 2125 -360 0 0 0.2 0.2 {layer=8}
T {Low-density reference for the cascoded
stage-1 tail, 20 uA for matching. Rt
(10.3 kohm) splits the tail node between
the two tail devices: the cascode at the
0.75 V input of gain 1 (ss_cold) and the
sink (ff_hot) keep about 8 mV each.} 2560 -300 0 0 0.2 0.2 {layer=8}
N 0 -600 2410 -600 {lab=vdd}
N 0 240 3450 240 {lab=vss}
N 0 -180 140 -180 {lab=ibias}
N 140 -180 220 -180 {lab=ibias}
N 220 -180 220 -150 {lab=ibias}
N 140 -180 140 0 {lab=ibias}
N 140 0 180 0 {lab=ibias}
N 220 -90 220 -60 {lab=vbn}
N 220 -60 220 -30 {lab=vbn}
N 220 -60 310 -60 {lab=vbn}
N 310 -60 310 120 {lab=vbn}
N 310 120 260 120 {lab=vbn}
N 220 0 225 0 {lab=vss}
N 225 0 225 45 {lab=vss}
N 220 30 220 90 {lab=nx}
N 220 120 220 150 {lab=vss}
N 220 150 220 240 {lab=vss}
N 520 -530 520 -600 {lab=vdd}
N 520 -500 520 -530 {lab=vdd}
N 520 -470 520 -410 {lab=px}
N 520 -380 525 -380 {lab=vdd}
N 525 -380 525 -425 {lab=vdd}
N 520 -350 520 -320 {lab=vbp}
N 520 -320 520 -290 {lab=vbp}
N 520 -320 610 -320 {lab=vbp}
N 610 -320 610 -500 {lab=vbp}
N 610 -500 560 -500 {lab=vbp}
N 520 -230 520 -200 {lab=vbpc}
N 520 -200 520 -30 {lab=vbpc}
N 520 -200 440 -200 {lab=vbpc}
N 440 -200 440 -380 {lab=vbpc}
N 440 -380 480 -380 {lab=vbpc}
N 440 0 480 0 {lab=ibias}
N 520 0 525 0 {lab=vss}
N 525 0 525 45 {lab=vss}
N 520 30 520 90 {lab=n1}
N 440 120 480 120 {lab=vbn}
N 520 120 520 150 {lab=vss}
N 520 150 520 240 {lab=vss}
N 820 -530 820 -600 {lab=vdd}
N 820 -500 820 -530 {lab=vdd}
N 780 -500 780 -440 {lab=vrep}
N 780 -440 820 -440 {lab=vrep}
N 820 -470 820 -440 {lab=vrep}
N 820 -440 820 -30 {lab=vrep}
N 740 0 780 0 {lab=ibias}
N 820 0 825 0 {lab=vss}
N 825 0 825 45 {lab=vss}
N 820 30 820 90 {lab=n2}
N 740 120 780 120 {lab=vbn}
N 820 120 820 150 {lab=vss}
N 820 150 820 240 {lab=vss}
N 1120 -530 1120 -600 {lab=vdd}
N 1120 -500 1120 -530 {lab=vdd}
N 1040 -500 1080 -500 {lab=vbp}
N 1120 -470 1120 -410 {lab=pa}
N 1040 -380 1080 -380 {lab=vbpc}
N 1120 -380 1125 -380 {lab=vdd}
N 1125 -380 1125 -425 {lab=vdd}
N 1120 -350 1120 -320 {lab=ga_top}
N 1120 -320 1120 -290 {lab=ga_top}
N 1120 -320 1470 -320 {lab=ga_top}
N 1470 -320 1470 120 {lab=ga_top}
N 1470 120 1590 120 {lab=ga_top}
N 1120 -230 1120 -150 {lab=ga}
N 1120 -150 1120 -30 {lab=ga}
N 1120 -150 1210 -150 {lab=ga}
N 1210 -150 1210 120 {lab=ga}
N 1210 120 1160 120 {lab=ga}
N 1040 0 1080 0 {lab=ibias}
N 1120 0 1125 0 {lab=vss}
N 1125 0 1125 45 {lab=vss}
N 1120 30 1120 90 {lab=xa}
N 1120 120 1120 150 {lab=vss}
N 1120 150 1120 240 {lab=vss}
N 1630 -530 1630 -600 {lab=vdd}
N 1630 -500 1630 -530 {lab=vdd}
N 1590 -500 1590 -440 {lab=vbdac}
N 1590 -440 1630 -440 {lab=vbdac}
N 1630 -470 1630 -440 {lab=vbdac}
N 1630 -440 1630 -30 {lab=vbdac}
N 1560 0 1590 0 {lab=ibias}
N 1630 0 1635 0 {lab=vss}
N 1635 0 1635 45 {lab=vss}
N 1630 30 1630 60 {lab=xb}
N 1630 60 1630 90 {lab=xb}
N 1630 60 1870 60 {lab=xb}
N 1630 120 1630 150 {lab=vss}
N 1630 150 1630 240 {lab=vss}
N 1870 -530 1870 -600 {lab=vdd}
N 1870 -500 1870 -530 {lab=vdd}
N 1790 -500 1830 -500 {lab=vbp}
N 1870 -470 1870 -410 {lab=pb}
N 1790 -380 1830 -380 {lab=vbpc}
N 1870 -380 1875 -380 {lab=vdd}
N 1875 -380 1875 -425 {lab=vdd}
N 1870 -350 1870 60 {lab=xb}
N 2110 -530 2110 -600 {lab=vdd}
N 2110 -500 2110 -530 {lab=vdd}
N 2070 -500 2070 -440 {lab=vbpt}
N 2070 -440 2110 -440 {lab=vbpt}
N 2110 -470 2110 -440 {lab=vbpt}
N 2110 -440 2110 -30 {lab=vbpt}
N 2030 0 2070 0 {lab=ibias}
N 2110 0 2115 0 {lab=vss}
N 2115 0 2115 45 {lab=vss}
N 2110 30 2110 90 {lab=n3}
N 2030 120 2070 120 {lab=vbn}
N 2110 120 2110 150 {lab=vss}
N 2110 150 2110 240 {lab=vss}
N 2410 -530 2410 -600 {lab=vdd}
N 2410 -500 2410 -530 {lab=vdd}
N 2330 -500 2370 -500 {lab=vbp}
N 2410 -470 2410 -410 {lab=pe}
N 2330 -380 2370 -380 {lab=vbpc}
N 2410 -380 2415 -380 {lab=vdd}
N 2415 -380 2415 -425 {lab=vdd}
N 2410 -350 2410 -320 {lab=vbtc}
N 2410 -320 2410 -290 {lab=vbtc}
N 2410 -320 2310 -320 {lab=vbtc}
N 2310 -320 2310 0 {lab=vbtc}
N 2310 0 2370 0 {lab=vbtc}
N 2410 -230 2410 -150 {lab=vbt}
N 2410 -150 2410 -30 {lab=vbt}
N 2410 -150 2500 -150 {lab=vbt}
N 2500 -150 2500 120 {lab=vbt}
N 2500 120 2450 120 {lab=vbt}
N 2410 0 2415 0 {lab=vss}
N 2415 0 2415 45 {lab=vss}
N 2410 30 2410 90 {lab=ntx}
N 2410 120 2410 150 {lab=vss}
N 2410 150 2410 240 {lab=vss}
N 2850 110 2850 90 {lab=vbn}
N 2850 170 2850 240 {lab=vss}
N 2950 110 2950 90 {lab=vbp}
N 2950 170 2950 240 {lab=vss}
N 3050 110 3050 90 {lab=vbpc}
N 3050 170 3050 240 {lab=vss}
N 3150 110 3150 90 {lab=vrep}
N 3150 170 3150 240 {lab=vss}
N 3250 110 3250 90 {lab=vbdac}
N 3250 170 3250 240 {lab=vss}
N 3350 110 3350 90 {lab=vbpt}
N 3350 170 3350 240 {lab=vss}
N 3450 110 3450 90 {lab=vbt}
N 3450 170 3450 240 {lab=vss}
C {iopin.sym} 0 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 240 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -180 0 0 {name=p3 lab=ibias}
C {opin.sym} 2900 -520 0 0 {name=p4 lab=vbn}
C {opin.sym} 2900 -490 0 0 {name=p5 lab=vbp}
C {opin.sym} 2900 -460 0 0 {name=p6 lab=vbpc}
C {opin.sym} 2900 -430 0 0 {name=p7 lab=vrep}
C {opin.sym} 2900 -400 0 0 {name=p8 lab=vbdac}
C {opin.sym} 2900 -370 0 0 {name=p9 lab=vbpt}
C {opin.sym} 2900 -340 0 0 {name=p10 lab=vbt}
C {opin.sym} 2900 -310 0 0 {name=p11 lab=vbtc}
C {sg13g2_pr/rppd.sym} 220 -120 0 0 {name=Rn model=rppd spiceprefix=X w=0.5u l=54u m=1 b=0 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNc model=sg13_lv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 120 0 1 {name=MN0 model=sg13_lv_nmos spiceprefix=X w=8u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1c model=sg13_lv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=8u l=2u ng=2 m=1}
C {sg13g2_pr/rppd.sym} 520 -260 0 0 {name=Rp model=rppd spiceprefix=X w=0.5u l=48u m=1 b=0 body=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -380 0 0 {name=MPc model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -500 0 1 {name=MP0 model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2c model=sg13_lv_nmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=32u l=2u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=Mrep model=sg13_lv_pmos spiceprefix=X w=12u l=0.4u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -380 0 0 {name=MPa model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MPa0 model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/rppd.sym} 1120 -260 0 0 {name=Rd model=rppd spiceprefix=X w=0.5u l=6.9u m=1 b=0 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MAc model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 120 0 1 {name=MA model=sg13_lv_nmos spiceprefix=X w=40u l=2u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 0 0 0 {name=MBc model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1610 120 0 0 {name=MB model=sg13_lv_nmos spiceprefix=X w=40u l=2u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -380 0 0 {name=MPb model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -500 0 0 {name=MPb0 model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1610 -500 0 0 {name=MPd model=sg13_lv_pmos spiceprefix=X w=80u l=2.5u ng=32 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 0 0 0 {name=MN3c model=sg13_lv_nmos spiceprefix=X w=4u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 120 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=8u l=2u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 -500 0 0 {name=MPt model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 -500 0 0 {name=MPe0 model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 -380 0 0 {name=MPe model=sg13_lv_pmos spiceprefix=X w=32u l=1u ng=8 m=1}
C {sg13g2_pr/rppd.sym} 2410 -260 0 0 {name=Rt model=rppd spiceprefix=X w=0.5u l=19.8u m=1 b=0 body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2390 0 0 0 {name=MTc model=sg13_lv_nmos spiceprefix=X w=22u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2430 120 0 1 {name=MT0 model=sg13_lv_nmos spiceprefix=X w=44u l=2u ng=8 m=1}
C {sg13g2_pr/cap_cpara.sym} 2850 140 0 0 {name=Cvbn model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/cap_cpara.sym} 2950 140 0 0 {name=Cvbp model=cparasitic spiceprefix=X C=15f}
C {sg13g2_pr/cap_cpara.sym} 3050 140 0 0 {name=Cvbpc model=cparasitic spiceprefix=X C=15f}
C {sg13g2_pr/cap_cpara.sym} 3150 140 0 0 {name=Cvrep model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 3250 140 0 0 {name=Cvbdac model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 3350 140 0 0 {name=Cvbpt model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 3450 140 0 0 {name=Cvbt model=cparasitic spiceprefix=X C=10f}
C {lab_wire.sym} 270 -60 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 220 60 0 0 {name=l2 sig_type=std_logic lab=nx}
C {lab_pin.sym} 225 45 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 520 -440 0 0 {name=l4 sig_type=std_logic lab=px}
C {lab_pin.sym} 525 -425 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 610 -420 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 480 -200 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 525 45 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 520 60 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 120 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 820 -200 0 0 {name=l12 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 740 0 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 825 45 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 820 60 0 0 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 740 120 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 -500 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1120 -440 0 0 {name=l18 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1040 -380 0 0 {name=l19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1125 -425 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1280 -320 0 0 {name=l21 sig_type=std_logic lab=ga_top}
C {lab_wire.sym} 1170 -150 0 0 {name=l22 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1040 0 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1125 45 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1120 60 0 0 {name=l25 sig_type=std_logic lab=xa}
C {lab_wire.sym} 1630 -200 0 0 {name=l26 sig_type=std_logic lab=vbdac}
C {lab_pin.sym} 1560 0 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1635 45 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1750 60 0 0 {name=l29 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1790 -500 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1870 -440 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1790 -380 0 0 {name=l32 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1875 -425 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2110 -200 0 0 {name=l34 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 2030 0 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2115 45 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2110 60 0 0 {name=l37 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2030 120 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2330 -500 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 2410 -440 0 0 {name=l40 sig_type=std_logic lab=pe}
C {lab_pin.sym} 2330 -380 0 0 {name=l41 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2415 -425 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2370 -320 0 0 {name=l43 sig_type=std_logic lab=vbtc}
C {lab_wire.sym} 2460 -150 0 0 {name=l44 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2415 45 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2410 60 0 0 {name=l46 sig_type=std_logic lab=ntx}
C {lab_pin.sym} 2850 90 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2950 90 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3050 90 0 1 {name=l49 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 3150 90 0 1 {name=l50 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 3250 90 0 1 {name=l51 sig_type=std_logic lab=vbdac}
C {lab_pin.sym} 3350 90 0 1 {name=l52 sig_type=std_logic lab=vbpt}
C {lab_pin.sym} 3450 90 0 1 {name=l53 sig_type=std_logic lab=vbt}
