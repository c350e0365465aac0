v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: 5-bit offset-binary current DAC into the stage-1 loads} 0 -620 0 0 0.4 0.4 {}
T {W/L = 1 keeps VDSsat below 0.14 V, and
the area gives 1.9 % current sigma} 400 -445 0 0 0.2 0.2 {layer=8}
T {Switches in triode, one finger per unit,
so every unit sees the same drop} 30 -85 0 0 0.2 0.2 {layer=8}
T {Complement for the
trimp switch} 40 15 0 0 0.2 0.2 {layer=8}
T {2 units as fingers of the unit} 900 -445 0 0 0.2 0.2 {layer=8}
T {4 units} 1400 -445 0 0 0.2 0.2 {layer=8}
T {8 units} 1900 -445 0 0 0.2 0.2 {layer=8}
T {16 units} 2400 -445 0 0 0.2 0.2 {layer=8}
T {Fixed unit to trimn,
so code 16 is zero trim} 2800 -445 0 0 0.2 0.2 {layer=8}
T {Always-on switch gives the fixed
unit the same drop as the others} 2820 -285 0 0 0.2 0.2 {layer=8}
T {Common part of the DAC (16 units into each side),
copied and sunk again from both fold nodes, so
its gm1-tracking temperature drift does not move out1} 3060 -485 0 0 0.2 0.2 {layer=8}
N 0 -500 3520 -500 {lab=vdd}
N 0 260 3520 260 {lab=vss}
N 0 -400 280 -400 {lab=vbdac}
N 0 -140 200 -140 {lab=trimp}
N 200 -140 700 -140 {lab=trimp}
N 700 -140 1200 -140 {lab=trimp}
N 1200 -140 1700 -140 {lab=trimp}
N 1700 -140 2200 -140 {lab=trimp}
N 2200 -140 3060 -140 {lab=trimp}
N 0 -100 400 -100 {lab=trimn}
N 400 -100 900 -100 {lab=trimn}
N 900 -100 1400 -100 {lab=trimn}
N 1400 -100 1900 -100 {lab=trimn}
N 1900 -100 2400 -100 {lab=trimn}
N 2400 -100 2720 -100 {lab=trimn}
N 2720 -100 3280 -100 {lab=trimn}
N 320 -430 320 -500 {lab=vdd}
N 320 -400 320 -430 {lab=vdd}
N 320 -370 320 -310 {lab=u0}
N 200 -310 320 -310 {lab=u0}
N 320 -310 400 -310 {lab=u0}
N 200 -270 200 -310 {lab=u0}
N 400 -270 400 -310 {lab=u0}
N 120 -240 160 -240 {lab=trimb0}
N 440 -240 480 -240 {lab=trim0}
N 200 -240 205 -240 {lab=vdd}
N 205 -240 205 -285 {lab=vdd}
N 400 -240 395 -240 {lab=vdd}
N 395 -240 395 -285 {lab=vdd}
N 200 -210 200 -140 {lab=trimp}
N 400 -210 400 -100 {lab=trimn}
N 300 -10 300 -40 {lab=vdd}
N 300 20 300 -10 {lab=vdd}
N 260 20 260 80 {lab=trim0}
N 260 80 260 140 {lab=trim0}
N 220 80 260 80 {lab=trim0}
N 300 50 300 80 {lab=trimb0}
N 300 80 300 110 {lab=trimb0}
N 300 80 360 80 {lab=trimb0}
N 300 140 300 170 {lab=vss}
N 300 170 300 260 {lab=vss}
N 820 -430 820 -500 {lab=vdd}
N 820 -400 820 -430 {lab=vdd}
N 820 -370 820 -310 {lab=u1}
N 700 -310 820 -310 {lab=u1}
N 820 -310 900 -310 {lab=u1}
N 700 -270 700 -310 {lab=u1}
N 900 -270 900 -310 {lab=u1}
N 620 -240 660 -240 {lab=trimb1}
N 940 -240 980 -240 {lab=trim1}
N 700 -240 705 -240 {lab=vdd}
N 705 -240 705 -285 {lab=vdd}
N 900 -240 895 -240 {lab=vdd}
N 895 -240 895 -285 {lab=vdd}
N 700 -210 700 -140 {lab=trimp}
N 900 -210 900 -100 {lab=trimn}
N 800 -10 800 -40 {lab=vdd}
N 800 20 800 -10 {lab=vdd}
N 760 20 760 80 {lab=trim1}
N 760 80 760 140 {lab=trim1}
N 720 80 760 80 {lab=trim1}
N 800 50 800 80 {lab=trimb1}
N 800 80 800 110 {lab=trimb1}
N 800 80 860 80 {lab=trimb1}
N 800 140 800 170 {lab=vss}
N 800 170 800 260 {lab=vss}
N 740 -400 780 -400 {lab=vbdac}
N 1320 -430 1320 -500 {lab=vdd}
N 1320 -400 1320 -430 {lab=vdd}
N 1320 -370 1320 -310 {lab=u2}
N 1200 -310 1320 -310 {lab=u2}
N 1320 -310 1400 -310 {lab=u2}
N 1200 -270 1200 -310 {lab=u2}
N 1400 -270 1400 -310 {lab=u2}
N 1120 -240 1160 -240 {lab=trimb2}
N 1440 -240 1480 -240 {lab=trim2}
N 1200 -240 1205 -240 {lab=vdd}
N 1205 -240 1205 -285 {lab=vdd}
N 1400 -240 1395 -240 {lab=vdd}
N 1395 -240 1395 -285 {lab=vdd}
N 1200 -210 1200 -140 {lab=trimp}
N 1400 -210 1400 -100 {lab=trimn}
N 1300 -10 1300 -40 {lab=vdd}
N 1300 20 1300 -10 {lab=vdd}
N 1260 20 1260 80 {lab=trim2}
N 1260 80 1260 140 {lab=trim2}
N 1220 80 1260 80 {lab=trim2}
N 1300 50 1300 80 {lab=trimb2}
N 1300 80 1300 110 {lab=trimb2}
N 1300 80 1360 80 {lab=trimb2}
N 1300 140 1300 170 {lab=vss}
N 1300 170 1300 260 {lab=vss}
N 1240 -400 1280 -400 {lab=vbdac}
N 1820 -430 1820 -500 {lab=vdd}
N 1820 -400 1820 -430 {lab=vdd}
N 1820 -370 1820 -310 {lab=u3}
N 1700 -310 1820 -310 {lab=u3}
N 1820 -310 1900 -310 {lab=u3}
N 1700 -270 1700 -310 {lab=u3}
N 1900 -270 1900 -310 {lab=u3}
N 1620 -240 1660 -240 {lab=trimb3}
N 1940 -240 1980 -240 {lab=trim3}
N 1700 -240 1705 -240 {lab=vdd}
N 1705 -240 1705 -285 {lab=vdd}
N 1900 -240 1895 -240 {lab=vdd}
N 1895 -240 1895 -285 {lab=vdd}
N 1700 -210 1700 -140 {lab=trimp}
N 1900 -210 1900 -100 {lab=trimn}
N 1800 -10 1800 -40 {lab=vdd}
N 1800 20 1800 -10 {lab=vdd}
N 1760 20 1760 80 {lab=trim3}
N 1760 80 1760 140 {lab=trim3}
N 1720 80 1760 80 {lab=trim3}
N 1800 50 1800 80 {lab=trimb3}
N 1800 80 1800 110 {lab=trimb3}
N 1800 80 1860 80 {lab=trimb3}
N 1800 140 1800 170 {lab=vss}
N 1800 170 1800 260 {lab=vss}
N 1740 -400 1780 -400 {lab=vbdac}
N 2320 -430 2320 -500 {lab=vdd}
N 2320 -400 2320 -430 {lab=vdd}
N 2320 -370 2320 -310 {lab=u4}
N 2200 -310 2320 -310 {lab=u4}
N 2320 -310 2400 -310 {lab=u4}
N 2200 -270 2200 -310 {lab=u4}
N 2400 -270 2400 -310 {lab=u4}
N 2120 -240 2160 -240 {lab=trimb4}
N 2440 -240 2480 -240 {lab=trim4}
N 2200 -240 2205 -240 {lab=vdd}
N 2205 -240 2205 -285 {lab=vdd}
N 2400 -240 2395 -240 {lab=vdd}
N 2395 -240 2395 -285 {lab=vdd}
N 2200 -210 2200 -140 {lab=trimp}
N 2400 -210 2400 -100 {lab=trimn}
N 2300 -10 2300 -40 {lab=vdd}
N 2300 20 2300 -10 {lab=vdd}
N 2260 20 2260 80 {lab=trim4}
N 2260 80 2260 140 {lab=trim4}
N 2220 80 2260 80 {lab=trim4}
N 2300 50 2300 80 {lab=trimb4}
N 2300 80 2300 110 {lab=trimb4}
N 2300 80 2360 80 {lab=trimb4}
N 2300 140 2300 170 {lab=vss}
N 2300 170 2300 260 {lab=vss}
N 2240 -400 2280 -400 {lab=vbdac}
N 2720 -430 2720 -500 {lab=vdd}
N 2720 -400 2720 -430 {lab=vdd}
N 2640 -400 2680 -400 {lab=vbdac}
N 2720 -370 2720 -270 {lab=uf}
N 2640 -240 2680 -240 {lab=vss}
N 2720 -240 2725 -240 {lab=vdd}
N 2725 -240 2725 -285 {lab=vdd}
N 2720 -210 2720 -100 {lab=trimn}
N 3520 -430 3520 -500 {lab=vdd}
N 3520 -400 3520 -430 {lab=vdd}
N 3440 -400 3480 -400 {lab=vbdac}
N 3520 -370 3520 -20 {lab=q}
N 3520 -20 3520 10 {lab=q}
N 3480 40 3480 -20 {lab=q}
N 3480 -20 3520 -20 {lab=q}
N 3320 40 3480 40 {lab=q}
N 3520 40 3520 70 {lab=vss}
N 3520 70 3520 260 {lab=vss}
N 3280 10 3280 -100 {lab=trimn}
N 3280 40 3280 70 {lab=vss}
N 3280 70 3280 260 {lab=vss}
N 3100 40 3140 40 {lab=q}
N 3060 10 3060 -140 {lab=trimp}
N 3060 40 3060 70 {lab=vss}
N 3060 70 3060 260 {lab=vss}
C {iopin.sym} 0 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 260 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -400 0 0 {name=p3 lab=vbdac}
C {ipin.sym} 0 -20 0 0 {name=p4 lab=trim4}
C {ipin.sym} 0 10 0 0 {name=p5 lab=trim3}
C {ipin.sym} 0 40 0 0 {name=p6 lab=trim2}
C {ipin.sym} 0 70 0 0 {name=p7 lab=trim1}
C {ipin.sym} 0 100 0 0 {name=p8 lab=trim0}
C {iopin.sym} 0 -140 0 1 {name=p9 lab=trimp}
C {iopin.sym} 0 -100 0 1 {name=p10 lab=trimn}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MU0 model=sg13_lv_pmos spiceprefix=X w=2.5u l=2.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -240 0 0 {name=MSP0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -240 0 1 {name=MSN0 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 20 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 140 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MU1 model=sg13_lv_pmos spiceprefix=X w=5u l=2.5u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -240 0 0 {name=MSP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -240 0 1 {name=MSN1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=2 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 20 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 140 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MU2 model=sg13_lv_pmos spiceprefix=X w=10u l=2.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -240 0 0 {name=MSP2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -240 0 1 {name=MSN2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 20 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 140 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MU3 model=sg13_lv_pmos spiceprefix=X w=20u l=2.5u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -240 0 0 {name=MSP3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -240 0 1 {name=MSN3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 20 0 0 {name=MIP3 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 140 0 0 {name=MIN3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=MU4 model=sg13_lv_pmos spiceprefix=X w=40u l=2.5u ng=16 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -240 0 0 {name=MSP4 model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=16 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -240 0 1 {name=MSN4 model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=16 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 20 0 0 {name=MIP4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 140 0 0 {name=MIN4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=MUF model=sg13_lv_pmos spiceprefix=X w=2.5u l=2.5u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -240 0 0 {name=MSF model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -400 0 0 {name=MUQ model=sg13_lv_pmos spiceprefix=X w=40u l=2.5u ng=16 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 40 0 0 {name=MQd model=sg13_lv_nmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 40 0 1 {name=MQp model=sg13_lv_nmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 40 0 1 {name=MQn model=sg13_lv_nmos spiceprefix=X w=2u l=4u ng=1 m=1}
C {lab_wire.sym} 260 -310 0 0 {name=l101 sig_type=std_logic lab=u0}
C {lab_pin.sym} 120 -240 0 0 {name=l102 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 480 -240 0 1 {name=l103 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 205 -285 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 395 -285 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -40 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 80 0 0 {name=l107 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 360 80 0 1 {name=l108 sig_type=std_logic lab=trimb0}
C {lab_wire.sym} 760 -310 0 0 {name=l109 sig_type=std_logic lab=u1}
C {lab_pin.sym} 620 -240 0 0 {name=l110 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 980 -240 0 1 {name=l111 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 705 -285 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 895 -285 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -40 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 80 0 0 {name=l115 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 860 80 0 1 {name=l116 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 740 -400 0 0 {name=l117 sig_type=std_logic lab=vbdac}
C {lab_wire.sym} 1260 -310 0 0 {name=l118 sig_type=std_logic lab=u2}
C {lab_pin.sym} 1120 -240 0 0 {name=l119 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1480 -240 0 1 {name=l120 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1205 -285 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1395 -285 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -40 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 80 0 0 {name=l124 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1360 80 0 1 {name=l125 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1240 -400 0 0 {name=l126 sig_type=std_logic lab=vbdac}
C {lab_wire.sym} 1760 -310 0 0 {name=l127 sig_type=std_logic lab=u3}
C {lab_pin.sym} 1620 -240 0 0 {name=l128 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1980 -240 0 1 {name=l129 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1705 -285 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1895 -285 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -40 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 80 0 0 {name=l133 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1860 80 0 1 {name=l134 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1740 -400 0 0 {name=l135 sig_type=std_logic lab=vbdac}
C {lab_wire.sym} 2260 -310 0 0 {name=l136 sig_type=std_logic lab=u4}
C {lab_pin.sym} 2120 -240 0 0 {name=l137 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 2480 -240 0 1 {name=l138 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2205 -285 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2395 -285 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -40 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 80 0 0 {name=l142 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2360 80 0 1 {name=l143 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 2240 -400 0 0 {name=l144 sig_type=std_logic lab=vbdac}
C {lab_pin.sym} 2640 -400 0 0 {name=l1 sig_type=std_logic lab=vbdac}
C {lab_wire.sym} 2720 -320 0 0 {name=l2 sig_type=std_logic lab=uf}
C {lab_pin.sym} 2640 -240 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2725 -285 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 -400 0 0 {name=l5 sig_type=std_logic lab=vbdac}
C {lab_wire.sym} 3520 -250 0 0 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 3140 40 0 1 {name=l7 sig_type=std_logic lab=q}
