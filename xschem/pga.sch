v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga: gain network of lory_split_pga, a tapped rppd string per side and a tap tree} -300 -620 0 0 0.4 0.4 {}
T {Each string is 90 equal units of 0.5 kohm (w = 2 um,
l = 3.6 um) from the source pin to the far output,
because the taps (5, 9, 15 and 22.5 kohm from the
source) share no larger divisor. Equal units put the
same two contacts in every unit, so the contact term
cancels in every ratio; w = 2 um halves the unit's
mismatch against 1 um. The p string ends on outn,
so the loop is negative.} -300 200 0 0 0.2 0.2 {layer=8}
T {Tap tree: g0 picks one tap of each pair, g1 one pair.
No DC current flows through the gates, so their
on-resistance sets no gain error, only the input pole.
At ss_cold the NMOS half is off at a 0.75 to 0.87 V
summing node, so the PMOS half (8 um, two fingers,
shortest channel) sets the resistance; the NMOS half
is small and helps only at the fast corners.} 800 -560 0 0 0.2 0.2 {layer=8}
T {g1 g0: 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8.
Complements from two small inverters; they switch
only when the code changes.} 1760 -400 0 0 0.2 0.2 {layer=8}
N 820 -330 860 -330 {lab=t1p}
N 820 -270 860 -270 {lab=a0p}
N 1020 -330 1060 -330 {lab=t2p}
N 1020 -270 1060 -270 {lab=a0p}
N 1220 -330 1260 -330 {lab=t4p}
N 1220 -270 1260 -270 {lab=a1p}
N 1420 -330 1460 -330 {lab=t8p}
N 1420 -270 1460 -270 {lab=a1p}
N 920 -130 960 -130 {lab=a0p}
N 920 -70 960 -70 {lab=sump}
N 1320 -130 1360 -130 {lab=a1p}
N 1320 -70 1360 -70 {lab=sump}
N 820 170 860 170 {lab=t1n}
N 820 230 860 230 {lab=a0n}
N 1020 170 1060 170 {lab=t2n}
N 1020 230 1060 230 {lab=a0n}
N 1220 170 1260 170 {lab=t4n}
N 1220 230 1260 230 {lab=a1n}
N 1420 170 1460 170 {lab=t8n}
N 1420 230 1460 230 {lab=a1n}
N 920 370 960 370 {lab=a0n}
N 920 430 960 430 {lab=sumn}
N 1320 370 1360 370 {lab=a1n}
N 1320 430 1360 430 {lab=sumn}
N 1820 -230 1820 -170 {lab=g1b}
N 1780 -260 1780 -140 {lab=g1}
N 2020 -230 2020 -170 {lab=g0b}
N 1980 -260 1980 -140 {lab=g0}
C {iopin.sym} -300 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -470 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=sigp}
C {ipin.sym} -300 -390 0 0 {name=p4 lab=sign}
C {iopin.sym} -300 -340 0 1 {name=p5 lab=outp}
C {iopin.sym} -300 -310 0 1 {name=p6 lab=outn}
C {opin.sym} -200 -420 0 0 {name=p7 lab=sump}
C {opin.sym} -200 -390 0 0 {name=p8 lab=sumn}
C {ipin.sym} -300 -260 0 0 {name=p9 lab=g1}
C {ipin.sym} -300 -230 0 0 {name=p10 lab=g0}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=Rpa[9:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=sigp,pa[8:0]}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=pa[8:0],t8p}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rpb[7:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 0 -230 0 0 {name=l3 sig_type=std_logic lab=t8p,pb[6:0]}
C {lab_pin.sym} 0 -170 0 0 {name=l4 sig_type=std_logic lab=pb[6:0],t4p}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rpc[11:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 0 -130 0 0 {name=l5 sig_type=std_logic lab=t4p,pc[10:0]}
C {lab_pin.sym} 0 -70 0 0 {name=l6 sig_type=std_logic lab=pc[10:0],t2p}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rpd[14:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=t2p,pd[13:0]}
C {lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=pd[13:0],t1p}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rpe[44:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 0 70 0 0 {name=l9 sig_type=std_logic lab=t1p,pe[43:0]}
C {lab_pin.sym} 0 130 0 0 {name=l10 sig_type=std_logic lab=pe[43:0],outn}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=Rna[9:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 400 -330 0 0 {name=l11 sig_type=std_logic lab=sign,na[8:0]}
C {lab_pin.sym} 400 -270 0 0 {name=l12 sig_type=std_logic lab=na[8:0],t8n}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=Rnb[7:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 400 -230 0 0 {name=l13 sig_type=std_logic lab=t8n,nb[6:0]}
C {lab_pin.sym} 400 -170 0 0 {name=l14 sig_type=std_logic lab=nb[6:0],t4n}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=Rnc[11:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 400 -130 0 0 {name=l15 sig_type=std_logic lab=t4n,nc[10:0]}
C {lab_pin.sym} 400 -70 0 0 {name=l16 sig_type=std_logic lab=nc[10:0],t2n}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rnd[14:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 400 -30 0 0 {name=l17 sig_type=std_logic lab=t2n,nd[13:0]}
C {lab_pin.sym} 400 30 0 0 {name=l18 sig_type=std_logic lab=nd[13:0],t1n}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=Rne[44:0] model=rppd spiceprefix=X w=2u l=3.6u m=1 b=0 body=vss}
C {lab_pin.sym} 400 70 0 0 {name=l19 sig_type=std_logic lab=t1n,ne[43:0]}
C {lab_pin.sym} 400 130 0 0 {name=l20 sig_type=std_logic lab=ne[43:0],outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=Mp1N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 1 {name=Mp1P model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 820 -330 0 1 {name=l21 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 820 -270 0 1 {name=l22 sig_type=std_logic lab=a0p}
C {lab_pin.sym} 780 -300 0 0 {name=l23 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 900 -300 0 1 {name=l24 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 -300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -300 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=Mp2N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 1 {name=Mp2P model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1020 -330 0 1 {name=l27 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 1020 -270 0 1 {name=l28 sig_type=std_logic lab=a0p}
C {lab_pin.sym} 980 -300 0 0 {name=l29 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1100 -300 0 1 {name=l30 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1020 -300 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=Mp4N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 1 {name=Mp4P model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1220 -330 0 1 {name=l33 sig_type=std_logic lab=t4p}
C {lab_pin.sym} 1220 -270 0 1 {name=l34 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1180 -300 0 0 {name=l35 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1300 -300 0 1 {name=l36 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1220 -300 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -300 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=Mp8N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -300 0 1 {name=Mp8P model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1420 -330 0 1 {name=l39 sig_type=std_logic lab=t8p}
C {lab_pin.sym} 1420 -270 0 1 {name=l40 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1380 -300 0 0 {name=l41 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1500 -300 0 1 {name=l42 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1420 -300 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -300 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=Mp0xN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -100 0 1 {name=Mp0xP model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 920 -130 0 1 {name=l45 sig_type=std_logic lab=a0p}
C {lab_pin.sym} 920 -70 0 1 {name=l46 sig_type=std_logic lab=sump}
C {lab_pin.sym} 880 -100 0 0 {name=l47 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1000 -100 0 1 {name=l48 sig_type=std_logic lab=g1}
C {lab_pin.sym} 920 -100 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -100 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=Mp1xN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -100 0 1 {name=Mp1xP model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1320 -130 0 1 {name=l51 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1320 -70 0 1 {name=l52 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1280 -100 0 0 {name=l53 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1400 -100 0 1 {name=l54 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1320 -100 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -100 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Mn1N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 1 {name=Mn1P model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 820 170 0 1 {name=l57 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 820 230 0 1 {name=l58 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 780 200 0 0 {name=l59 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 900 200 0 1 {name=l60 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 200 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 200 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mn2N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 1 {name=Mn2P model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1020 170 0 1 {name=l63 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1020 230 0 1 {name=l64 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 980 200 0 0 {name=l65 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1100 200 0 1 {name=l66 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1020 200 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mn4N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 1 {name=Mn4P model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1220 170 0 1 {name=l69 sig_type=std_logic lab=t4n}
C {lab_pin.sym} 1220 230 0 1 {name=l70 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1180 200 0 0 {name=l71 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1300 200 0 1 {name=l72 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1220 200 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mn8N model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 1 {name=Mn8P model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1420 170 0 1 {name=l75 sig_type=std_logic lab=t8n}
C {lab_pin.sym} 1420 230 0 1 {name=l76 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1380 200 0 0 {name=l77 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1500 200 0 1 {name=l78 sig_type=std_logic lab=g0b}
C {lab_pin.sym} 1420 200 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=Mn0xN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 400 0 1 {name=Mn0xP model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 920 370 0 1 {name=l81 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 920 430 0 1 {name=l82 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 880 400 0 0 {name=l83 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1000 400 0 1 {name=l84 sig_type=std_logic lab=g1}
C {lab_pin.sym} 920 400 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 400 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=Mn1xN model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 400 0 1 {name=Mn1xP model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1320 370 0 1 {name=l87 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1320 430 0 1 {name=l88 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1280 400 0 0 {name=l89 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1400 400 0 1 {name=l90 sig_type=std_logic lab=g1b}
C {lab_pin.sym} 1320 400 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 400 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -260 0 0 {name=MI1P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -140 0 0 {name=MI1N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 1820 -290 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -260 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -110 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l97 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1820 -200 0 1 {name=l98 sig_type=std_logic lab=g1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -260 0 0 {name=MI0P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -140 0 0 {name=MI0N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2020 -290 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -260 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -110 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -140 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -200 0 0 {name=l103 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2020 -200 0 1 {name=l104 sig_type=std_logic lab=g0b}
T {gain1: g1 NOR g0, high at gain 1 only; with g1b it
drives the switched Miller parts of stage2 (cc1, cc12).} 2160 -60 0 0 0.2 0.2 {layer=8}
T {Lead capacitors, 75 fF from each output to its summing node.
They bypass the string's own capacitance (about 1 fF per
unit) and the tap tree's resistance, which each cost pm_dm
about 11 degrees at gain 2 and ff_cold; the lead raises it
from 47 to 72 degrees at gain 2. The zero they make with the
feedback part of the string (22.5 to 40 kohm) sits at 53 to
94 MHz, above every code's closed-loop bandwidth.
The top plate faces the summing node, so the bottom
plate's substrate capacitance hangs on the output.} 1600 50 0 0 0.2 0.2 {layer=8}
C {opin.sym} -200 -260 0 0 {name=p11 lab=g1b}
C {opin.sym} -200 -230 0 0 {name=p12 lab=gain1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 80 0 0 {name=MG1P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2220 50 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 80 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 80 0 0 {name=l107 sig_type=std_logic lab=g1}
N 2220 110 2220 150 {lab=gx}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 180 0 0 {name=MG0P model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2220 180 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 180 0 0 {name=l109 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2220 210 0 1 {name=l110 sig_type=std_logic lab=gain1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MG1N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2220 270 0 1 {name=l111 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 2180 300 0 0 {name=l112 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2220 300 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 330 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MG0N model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2420 270 0 1 {name=l115 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 2380 300 0 0 {name=l116 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2420 300 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 330 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 250 0 0 {name=Cfp model=cap_cmim spiceprefix=X w=7.07u l=7.07u m=1}
C {lab_pin.sym} 1700 220 0 0 {name=l119 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1700 280 0 0 {name=l120 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1900 250 0 0 {name=Cfn model=cap_cmim spiceprefix=X w=7.07u l=7.07u m=1}
C {lab_pin.sym} 1900 220 0 0 {name=l121 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1900 280 0 0 {name=l122 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2220 130 0 1 {name=l123 sig_type=std_logic lab=gx}
