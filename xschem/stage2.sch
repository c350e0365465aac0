v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2: PMOS common-source output stage with RC Miller compensation} -200 -420 0 0 0.4 0.4 {}
T {Driver, 20 x the replica, 200 uA. VSG2 must
leave the folding stack 0.45 V at ff_hot.} 390 -260 0 0 0.2 0.2 {layer=8}
T {Whole load controlled, its gates driven by the
high-impedance node of cmfb2. W/L = 10 at L = 2 um
lifts vcmfb2 to 0.49 V to 0.63 V, which leaves
the cmfb2 NMOS cascode at least 0.09 V.} 420 185 0 0 0.2 0.2 {layer=8}
T {Miller network. 0.44 pF always on, 0.55 pF with
the cc12 part at gains 1 and 2 (lory_split ties cc12
high and cc1 low), for pm_dm at ff_cold. Rz of about
4.5 kohm sets the left-half-plane zero, which wins
back the phase that the drawn core's fold and out1
wiring costs, and the plateau above it, on which
the gain-2 loop crosses at the cold slow crossings:
5.3 kohm left 56 degrees at ss, 1.32 V and -40 C.} -190 180 0 0 0.2 0.2 {layer=8}
T {Start-up, pulls out1 down only while both outputs are low} 1200 -250 0 0 0.2 0.2 {layer=8}
T {Wire loads, estimated} 1780 120 0 0 0.2 0.2 {layer=8}
N -200 -300 920 -300 {lab=vdd}
N -200 300 2100 300 {lab=vss}
N 320 -180 320 -300 {lab=vdd}
N 320 -150 320 -180 {lab=vdd}
N -200 -150 100 -150 {lab=out1n}
N 100 -150 280 -150 {lab=out1n}
N 100 -90 100 -150 {lab=out1n}
N 100 -30 100 30 {lab=zp}
N 100 90 100 110 {lab=outp}
N 100 110 320 110 {lab=outp}
N 320 -120 320 0 {lab=outp}
N 320 0 320 110 {lab=outp}
N 320 110 320 120 {lab=outp}
N 320 0 420 0 {lab=outp}
N -200 150 280 150 {lab=vcmfb2}
N 320 180 320 300 {lab=vss}
N 320 150 320 180 {lab=vss}
N 920 -180 920 -300 {lab=vdd}
N 920 -150 920 -180 {lab=vdd}
N 600 -150 700 -150 {lab=out1p}
N 700 -150 880 -150 {lab=out1p}
N 700 -90 700 -150 {lab=out1p}
N 700 -30 700 30 {lab=zn}
N 700 90 700 110 {lab=outn}
N 700 110 920 110 {lab=outn}
N 920 -120 920 0 {lab=outn}
N 920 0 920 110 {lab=outn}
N 920 110 920 120 {lab=outn}
N 920 0 1020 0 {lab=outn}
N 840 150 880 150 {lab=vcmfb2}
N 920 180 920 300 {lab=vss}
N 920 150 920 180 {lab=vss}
N 1320 -90 1320 -130 {lab=out1p}
N 1240 -60 1280 -60 {lab=outp}
N 1320 -30 1320 50 {lab=sp}
N 1320 -60 1325 -60 {lab=vdd}
N 1325 -60 1325 -15 {lab=vdd}
N 1240 80 1280 80 {lab=outn}
N 1320 110 1320 300 {lab=vss}
N 1320 80 1325 80 {lab=vdd}
N 1325 80 1325 125 {lab=vdd}
N 1620 -90 1620 -130 {lab=out1n}
N 1540 -60 1580 -60 {lab=outp}
N 1620 -30 1620 50 {lab=sn}
N 1620 -60 1625 -60 {lab=vdd}
N 1625 -60 1625 -15 {lab=vdd}
N 1540 80 1580 80 {lab=outn}
N 1620 110 1620 300 {lab=vss}
N 1620 80 1625 80 {lab=vdd}
N 1625 80 1625 125 {lab=vdd}
N 1800 190 1800 170 {lab=outp}
N 1800 250 1800 300 {lab=vss}
N 1900 190 1900 170 {lab=outn}
N 1900 250 1900 300 {lab=vss}
N 2000 190 2000 170 {lab=zp}
N 2000 250 2000 300 {lab=vss}
N 2100 190 2100 170 {lab=zn}
N 2100 250 2100 300 {lab=vss}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -150 0 0 {name=p3 lab=out1n}
C {ipin.sym} -200 -100 0 0 {name=p4 lab=out1p}
C {ipin.sym} -200 150 0 0 {name=p5 lab=vcmfb2}
C {opin.sym} 2000 -200 0 0 {name=p6 lab=outp}
C {opin.sym} 2000 -170 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPp model=sg13_lv_pmos spiceprefix=X w=60u l=0.4u ng=6 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MPn model=sg13_lv_pmos spiceprefix=X w=60u l=0.4u ng=6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MCp model=sg13_lv_nmos spiceprefix=X w=20u l=2u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MCn model=sg13_lv_nmos spiceprefix=X w=20u l=2u ng=4 m=1}
C {sg13g2_pr/rppd.sym} 100 -60 0 0 {name=Rzp model=rppd spiceprefix=X w=1u l=17u m=1 b=0 body=vss}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=Ccp model=cap_cmim spiceprefix=X w=17.17u l=17.17u m=1}
C {sg13g2_pr/rppd.sym} 700 -60 0 0 {name=Rzn model=rppd spiceprefix=X w=1u l=17u m=1 b=0 body=vss}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=Ccn model=cap_cmim spiceprefix=X w=17.17u l=17.17u m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 2 1 {name=MSp1 model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 80 2 1 {name=MSp2 model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 2 1 {name=MSn1 model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 2 1 {name=MSn2 model=sg13_lv_pmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {sg13g2_pr/cap_cpara.sym} 1800 220 0 0 {name=Coutp model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/cap_cpara.sym} 1900 220 0 0 {name=Coutn model=cparasitic spiceprefix=X C=20f}
C {sg13g2_pr/cap_cpara.sym} 2000 220 0 0 {name=Czp model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 2100 220 0 0 {name=Czn model=cparasitic spiceprefix=X C=3f}
C {lab_wire.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=zp}
C {lab_wire.sym} 700 0 0 0 {name=l2 sig_type=std_logic lab=zn}
C {lab_wire.sym} 1320 10 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_wire.sym} 1620 10 0 0 {name=l4 sig_type=std_logic lab=sn}
C {lab_pin.sym} 420 0 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 0 0 1 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 -150 0 0 {name=l7 sig_type=std_logic lab=out1p}
C {lab_pin.sym} 840 150 0 0 {name=l8 sig_type=std_logic lab=vcmfb2}
C {lab_pin.sym} 1320 -130 0 1 {name=l9 sig_type=std_logic lab=out1p}
C {lab_pin.sym} 1240 -60 0 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1240 80 0 0 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1325 -15 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1325 125 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -130 0 1 {name=l14 sig_type=std_logic lab=out1n}
C {lab_pin.sym} 1540 -60 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1540 80 0 0 {name=l16 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1625 -15 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1625 125 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 170 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1900 170 0 1 {name=l20 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 170 0 1 {name=l21 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2100 170 0 1 {name=l22 sig_type=std_logic lab=zn}
T {Switched Miller parts of lory_split_pga. cc12 part: 0.11 pF through
Rz and a 10 um switch at gains 1 and 2; with it off, gain 8
settles in 0.8 of the time (design review, case 24). cc1 part: 0.25 pF
straight from out1 through a 4 um switch, whose resistance
is its own zero, at gain 1 only: it lowers the gain-1
crossover from about 90 to 55 MHz at ff_cold, where a
part behind Rz would not, because Rz sets the plateau.
Each switch is an NMOS alone. A PMOS beside the cc12
switch, or a wider or narrower switch, cost pm_dm at
ss, 1.32 V and -40 C (design notes), where the switch
sits near its threshold at the 0.67 V z node.
A weak PMOS (0.15u/2u) holds each plate at vdd while its
part is off; a strong one would load the output with the
plate and cost pm_dm 3 degrees at gain 2 and ff_cold.} 2280 -300 0 0 0.2 0.2 {layer=8}
C {ipin.sym} 2200 -180 0 0 {name=p8 lab=cc12}
C {ipin.sym} 2200 -150 0 0 {name=p9 lab=cc1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -60 0 0 {name=MSbp model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {lab_pin.sym} 2320 -90 0 1 {name=l101 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2280 -60 0 0 {name=l102 sig_type=std_logic lab=cc12}
C {lab_pin.sym} 2320 -60 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=MKbp model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u ng=1 m=1}
C {lab_pin.sym} 2420 -90 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -60 0 0 {name=l105 sig_type=std_logic lab=cc12}
C {lab_pin.sym} 2420 -60 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -30 0 1 {name=l107 sig_type=std_logic lab=zbp}
N 2320 -30 2320 30 {lab=zbp}
C {sg13g2_pr/cap_cmim.sym} 2320 60 0 0 {name=Cbp model=cap_cmim spiceprefix=X w=8.59u l=8.59u m=1}
C {lab_pin.sym} 2320 90 0 1 {name=l108 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -60 0 0 {name=MSdp model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2620 -90 0 1 {name=l109 sig_type=std_logic lab=out1n}
C {lab_pin.sym} 2580 -60 0 0 {name=l110 sig_type=std_logic lab=cc1}
C {lab_pin.sym} 2620 -60 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -60 0 0 {name=MKdp model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u ng=1 m=1}
C {lab_pin.sym} 2720 -90 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -60 0 0 {name=l113 sig_type=std_logic lab=cc1}
C {lab_pin.sym} 2720 -60 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -30 0 1 {name=l115 sig_type=std_logic lab=zdp}
N 2620 -30 2620 30 {lab=zdp}
C {sg13g2_pr/cap_cmim.sym} 2620 60 0 0 {name=Cdp model=cap_cmim spiceprefix=X w=13u l=13u m=1}
C {lab_pin.sym} 2620 90 0 1 {name=l116 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -60 0 0 {name=MSbn model=sg13_lv_nmos spiceprefix=X w=10u l=0.13u ng=2 m=1}
C {lab_pin.sym} 2920 -90 0 1 {name=l117 sig_type=std_logic lab=zn}
C {lab_pin.sym} 2880 -60 0 0 {name=l118 sig_type=std_logic lab=cc12}
C {lab_pin.sym} 2920 -60 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -60 0 0 {name=MKbn model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u ng=1 m=1}
C {lab_pin.sym} 3020 -90 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -60 0 0 {name=l121 sig_type=std_logic lab=cc12}
C {lab_pin.sym} 3020 -60 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -30 0 1 {name=l123 sig_type=std_logic lab=zbn}
N 2920 -30 2920 30 {lab=zbn}
C {sg13g2_pr/cap_cmim.sym} 2920 60 0 0 {name=Cbn model=cap_cmim spiceprefix=X w=8.59u l=8.59u m=1}
C {lab_pin.sym} 2920 90 0 1 {name=l124 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -60 0 0 {name=MSdn model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3220 -90 0 1 {name=l125 sig_type=std_logic lab=out1p}
C {lab_pin.sym} 3180 -60 0 0 {name=l126 sig_type=std_logic lab=cc1}
C {lab_pin.sym} 3220 -60 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -60 0 0 {name=MKdn model=sg13_lv_pmos spiceprefix=X w=0.15u l=2u ng=1 m=1}
C {lab_pin.sym} 3320 -90 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -60 0 0 {name=l129 sig_type=std_logic lab=cc1}
C {lab_pin.sym} 3320 -60 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -30 0 1 {name=l131 sig_type=std_logic lab=zdn}
N 3220 -30 3220 30 {lab=zdn}
C {sg13g2_pr/cap_cmim.sym} 3220 60 0 0 {name=Cdn model=cap_cmim spiceprefix=X w=13u l=13u m=1}
C {lab_pin.sym} 3220 90 0 1 {name=l132 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2320 30 0 1 {name=l201 sig_type=std_logic lab=zbp}
C {lab_pin.sym} 2620 30 0 1 {name=l202 sig_type=std_logic lab=zdp}
C {lab_pin.sym} 2920 30 0 1 {name=l203 sig_type=std_logic lab=zbn}
C {lab_pin.sym} 3220 30 0 1 {name=l204 sig_type=std_logic lab=zdn}
