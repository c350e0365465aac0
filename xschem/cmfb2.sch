v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb2: degenerated NMOS split-pair error amplifier for the output common mode} -300 -700 0 0 0.4 0.4 {}
T {Split halves and the reference device near threshold,
L = 1 um. W/L = 40 at 8 uA keeps VGS near 0.3 V at
ss_cold with body effect, so the lower half, with its
gate at 0.4 V, leaves its sink 0.1 V.} 700 -40 0 0 0.2 0.2 {layer=8}
T {One sink for each sensing device. A sink error reaches the
output multiplied by R, so each half sink has 288 um2 and the
reference sink 576 um2, at L = 12 um and the W/L of 2 that sets
their current. The longer channel costs the lower half a little
headroom at ss_cold (cm_swing 14.7 mV there).} 700 260 0 0 0.2 0.2 {layer=8}
T {Sources joined only through rppd units of 21 kohm (l = 82 um): two in series (2R)
from each half, one (R) from the reference, so no quiescent current flows in them.
R times the reference current is 0.27 V to 0.47 V over the corners, so the sensed
current follows the mean of outp and outn linearly at +/-200 mV per side. Every
current error reaches the output as the relative error times R I, so R is held
15 % below its first value, which the swing allows.} -300 440 0 0 0.2 0.2 {layer=8}
T {Diode loads, 288 um2 for matching. W/L stays at 32 so that they run near
threshold and the upper half keeps 0.1 V of VDS with its gate at 0.8 V and
vdd at 1.08 V. More area would lower the pole at s, which is in the loop.} -300 -480 0 0 0.2 0.2 {layer=8}
T {Half copies of 576 um2 at L = 6 um for matching,
with half the W/L of the diodes, cascoded.
Both sides match, so their ratio error cancels.} 1900 -330 0 0 0.2 0.2 {layer=8}
T {Stacked diodes set the cascode gate, so MNm
works at exactly the VDS of MNr. 800 um2 each
for matching at about 8 uA, at the W/L of 2 that
keeps VGS and the vcmfb2 range. Neither node of
the mirror lies in the output loop.} 1900 60 0 0 0.2 0.2 {layer=8}
T {Cascode gate of the PMOS copies,
about 1.2 uA from vbn} 2600 -200 0 0 0.2 0.2 {layer=8}
T {Miller capacitors of 0.3 pF from the sensing sources to vcmfb2.
The differential parts cancel at vcmfb2, so the outputs carry
no extra differential load.} 1700 520 0 0 0.2 0.2 {layer=8}
T {Wire loads, estimated} 2500 660 0 0 0.2 0.2 {layer=8}
N 320 -30 320 -50 {lab=s}
N 280 0 260 0 {lab=outp}
N 320 30 320 50 {lab=ea}
N 320 0 340 0 {lab=vss}
N 520 -30 520 -50 {lab=s}
N 480 0 460 0 {lab=outn}
N 520 30 520 50 {lab=eb}
N 520 0 540 0 {lab=vss}
N 20 -30 20 -50 {lab=r}
N -20 0 -40 0 {lab=vref}
N 20 30 20 50 {lab=er}
N 20 0 40 0 {lab=vss}
N 320 270 320 250 {lab=ea}
N 280 300 260 300 {lab=vbn}
N 320 330 320 350 {lab=vss}
N 320 300 340 300 {lab=vss}
N 520 270 520 250 {lab=eb}
N 480 300 460 300 {lab=vbn}
N 520 330 520 350 {lab=vss}
N 520 300 540 300 {lab=vss}
N 20 270 20 250 {lab=er}
N -20 300 -40 300 {lab=vbn}
N 20 330 20 350 {lab=vss}
N 20 300 40 300 {lab=vss}
N 180 120 180 100 {lab=ea}
N 180 180 180 260 {lab=ma}
N 180 320 180 340 {lab=c}
N 620 120 620 100 {lab=eb}
N 620 180 620 260 {lab=mb}
N 620 320 620 340 {lab=c}
N 100 160 100 140 {lab=er}
N 100 220 100 240 {lab=c}
N 380 -270 380 -250 {lab=s}
N 420 -300 440 -300 {lab=s}
N 380 -330 380 -350 {lab=vdd}
N 380 -300 360 -300 {lab=vdd}
N 20 -270 20 -250 {lab=r}
N -20 -300 -40 -300 {lab=r}
N 20 -330 20 -350 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 1820 -270 1820 -250 {lab=ps}
N 1780 -300 1760 -300 {lab=s}
N 1820 -330 1820 -350 {lab=vdd}
N 1820 -300 1840 -300 {lab=vdd}
N 1820 -70 1820 -50 {lab=vcmfb2}
N 1780 -100 1760 -100 {lab=vbpc}
N 1820 -130 1820 -150 {lab=ps}
N 1820 -100 1840 -100 {lab=vdd}
N 1420 -270 1420 -250 {lab=pr}
N 1380 -300 1360 -300 {lab=r}
N 1420 -330 1420 -350 {lab=vdd}
N 1420 -300 1440 -300 {lab=vdd}
N 1420 -70 1420 -50 {lab=nr}
N 1380 -100 1360 -100 {lab=vbpc}
N 1420 -130 1420 -150 {lab=pr}
N 1420 -100 1440 -100 {lab=vdd}
N 1420 70 1420 50 {lab=nr}
N 1380 100 1360 100 {lab=nr}
N 1420 130 1420 150 {lab=nm1}
N 1420 100 1440 100 {lab=vss}
N 1420 270 1420 250 {lab=nm1}
N 1380 300 1360 300 {lab=nm1}
N 1420 330 1420 350 {lab=vss}
N 1420 300 1440 300 {lab=vss}
N 1820 270 1820 250 {lab=nm2}
N 1780 300 1760 300 {lab=nm1}
N 1820 330 1820 350 {lab=vss}
N 1820 300 1840 300 {lab=vss}
N 1820 70 1820 50 {lab=vcmfb2}
N 1780 100 1760 100 {lab=nr}
N 1820 130 1820 150 {lab=nm2}
N 1820 100 1840 100 {lab=vss}
N 2520 -30 2520 -50 {lab=vbpc}
N 2480 0 2460 0 {lab=vbn}
N 2520 30 2520 50 {lab=vss}
N 2520 0 2540 0 {lab=vss}
N 2520 -270 2520 -250 {lab=vbpc}
N 2480 -300 2460 -300 {lab=vbpc}
N 2520 -330 2520 -350 {lab=vdd}
N 2520 -300 2540 -300 {lab=vdd}
N 1400 530 1400 510 {lab=ea}
N 1400 590 1400 610 {lab=vcmfb2}
N 1600 530 1600 510 {lab=eb}
N 1600 590 1600 610 {lab=vcmfb2}
N 2500 530 2500 510 {lab=s}
N 2500 590 2500 610 {lab=vss}
N 2600 530 2600 510 {lab=r}
N 2600 590 2600 610 {lab=vss}
N 2700 530 2700 510 {lab=c}
N 2700 590 2700 610 {lab=vss}
N 2800 530 2800 510 {lab=nr}
N 2800 590 2800 610 {lab=vss}
N 2900 530 2900 510 {lab=vcmfb2}
N 2900 590 2900 610 {lab=vss}
N -500 -300 -460 -300 {lab=vdd}
N -500 -240 -460 -240 {lab=vss}
N -500 -180 -460 -180 {lab=outp}
N -500 -120 -460 -120 {lab=outn}
N -500 -60 -460 -60 {lab=vref}
N -500 0 -460 0 {lab=vbn}
N -500 60 -460 60 {lab=vcmfb2}
C {iopin.sym} -500 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 -240 0 1 {name=p2 lab=vss}
C {ipin.sym} -500 -180 0 0 {name=p3 lab=outp}
C {ipin.sym} -500 -120 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -60 0 0 {name=p5 lab=vref}
C {ipin.sym} -500 0 0 0 {name=p6 lab=vbn}
C {opin.sym} -500 60 0 0 {name=p7 lab=vcmfb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSa model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MSb model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR model=sg13_lv_nmos spiceprefix=X w=80u l=1u ng=16 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MIa model=sg13_lv_nmos spiceprefix=X w=24u l=12u ng=6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MIb model=sg13_lv_nmos spiceprefix=X w=24u l=12u ng=6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MIr model=sg13_lv_nmos spiceprefix=X w=48u l=12u ng=12 m=1}
C {sg13g2_pr/rppd.sym} 180 150 0 0 {name=Ra1 model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 180 290 0 0 {name=Ra2 model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 620 150 0 0 {name=Rb1 model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 620 290 0 0 {name=Rb2 model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 100 190 0 0 {name=Rr model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 1 {name=MDs model=sg13_lv_pmos spiceprefix=X w=96u l=3u ng=24 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MDr model=sg13_lv_pmos spiceprefix=X w=96u l=3u ng=24 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPs model=sg13_lv_pmos spiceprefix=X w=96u l=6u ng=24 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MPsc model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPr model=sg13_lv_pmos spiceprefix=X w=96u l=6u ng=24 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MPrc model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNrc model=sg13_lv_nmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNr model=sg13_lv_nmos spiceprefix=X w=40u l=20u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNm model=sg13_lv_nmos spiceprefix=X w=40u l=20u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNmc model=sg13_lv_nmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MBn1 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MBp1 model=sg13_lv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 1400 560 0 0 {name=Cmp model=cap_cmim spiceprefix=X w=14.1u l=14.1u m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 560 0 0 {name=Cmn model=cap_cmim spiceprefix=X w=14.1u l=14.1u m=1}
C {sg13g2_pr/cap_cpara.sym} 2500 560 0 0 {name=Cs model=cparasitic spiceprefix=X C=8f}
C {sg13g2_pr/cap_cpara.sym} 2600 560 0 0 {name=Cr model=cparasitic spiceprefix=X C=8f}
C {sg13g2_pr/cap_cpara.sym} 2700 560 0 0 {name=Cc model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 2800 560 0 0 {name=Cnr model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 2900 560 0 0 {name=Cx model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 320 -50 0 1 {name=l1 sig_type=std_logic lab=s}
C {lab_pin.sym} 260 0 0 0 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 50 0 1 {name=l3 sig_type=std_logic lab=ea}
C {lab_pin.sym} 340 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -50 0 1 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 460 0 0 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 50 0 1 {name=l7 sig_type=std_logic lab=eb}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l9 sig_type=std_logic lab=r}
C {lab_pin.sym} -40 0 0 0 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 50 0 1 {name=l11 sig_type=std_logic lab=er}
C {lab_pin.sym} 40 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l13 sig_type=std_logic lab=ea}
C {lab_pin.sym} 260 300 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 350 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l17 sig_type=std_logic lab=eb}
C {lab_pin.sym} 460 300 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 350 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l21 sig_type=std_logic lab=er}
C {lab_pin.sym} -40 300 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 350 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 1 {name=l25 sig_type=std_logic lab=ea}
C {lab_pin.sym} 180 220 0 1 {name=l26 sig_type=std_logic lab=ma}
C {lab_pin.sym} 180 340 0 1 {name=l27 sig_type=std_logic lab=c}
C {lab_pin.sym} 620 100 0 1 {name=l28 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 220 0 1 {name=l29 sig_type=std_logic lab=mb}
C {lab_pin.sym} 620 340 0 1 {name=l30 sig_type=std_logic lab=c}
C {lab_pin.sym} 100 140 0 1 {name=l31 sig_type=std_logic lab=er}
C {lab_pin.sym} 100 240 0 1 {name=l32 sig_type=std_logic lab=c}
C {lab_pin.sym} 380 -250 0 1 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} 440 -300 0 1 {name=l34 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 -350 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l37 sig_type=std_logic lab=r}
C {lab_pin.sym} -40 -300 0 0 {name=l38 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 -350 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -250 0 1 {name=l41 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1760 -300 0 0 {name=l42 sig_type=std_logic lab=s}
C {lab_pin.sym} 1820 -350 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -50 0 1 {name=l45 sig_type=std_logic lab=vcmfb2}
C {lab_pin.sym} 1760 -100 0 0 {name=l46 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1820 -150 0 1 {name=l47 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1840 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -250 0 1 {name=l49 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1360 -300 0 0 {name=l50 sig_type=std_logic lab=r}
C {lab_pin.sym} 1420 -350 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -300 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -50 0 1 {name=l53 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1360 -100 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 -150 0 1 {name=l55 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1440 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 50 0 1 {name=l57 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1360 100 0 0 {name=l58 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1420 150 0 1 {name=l59 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 1440 100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 250 0 1 {name=l61 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 1360 300 0 0 {name=l62 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 1420 350 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 300 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 250 0 1 {name=l65 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 1760 300 0 0 {name=l66 sig_type=std_logic lab=nm1}
C {lab_pin.sym} 1820 350 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 50 0 1 {name=l69 sig_type=std_logic lab=vcmfb2}
C {lab_pin.sym} 1760 100 0 0 {name=l70 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1820 150 0 1 {name=l71 sig_type=std_logic lab=nm2}
C {lab_pin.sym} 1840 100 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -50 0 1 {name=l73 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2460 0 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 50 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -250 0 1 {name=l77 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2460 -300 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2520 -350 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 510 0 1 {name=l81 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1400 610 0 1 {name=l82 sig_type=std_logic lab=vcmfb2}
C {lab_pin.sym} 1600 510 0 1 {name=l83 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1600 610 0 1 {name=l84 sig_type=std_logic lab=vcmfb2}
C {lab_pin.sym} 2500 510 0 1 {name=l85 sig_type=std_logic lab=s}
C {lab_pin.sym} 2500 610 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 510 0 1 {name=l87 sig_type=std_logic lab=r}
C {lab_pin.sym} 2600 610 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 510 0 1 {name=l89 sig_type=std_logic lab=c}
C {lab_pin.sym} 2700 610 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 510 0 1 {name=l91 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2800 610 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 510 0 1 {name=l93 sig_type=std_logic lab=vcmfb2}
C {lab_pin.sym} 2900 610 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 -300 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -460 -240 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 -180 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} -460 -120 0 1 {name=l98 sig_type=std_logic lab=outn}
C {lab_pin.sym} -460 -60 0 1 {name=l99 sig_type=std_logic lab=vref}
C {lab_pin.sym} -460 0 0 1 {name=l100 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -460 60 0 1 {name=l101 sig_type=std_logic lab=vcmfb2}
