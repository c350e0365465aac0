v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb2: degenerated NMOS split-pair error amplifier for the output common mode} -500 -660 0 0 0.4 0.4 {}
T {Split halves and the reference device near threshold,
L = 1 um. W/L = 40 at 8 uA keeps VGS near 0.3 V at
ss_cold with body effect, so the lower half, with its
gate at 0.4 V, leaves its sink 0.1 V.} -480 -340 0 0 0.2 0.2 {layer=8}
T {One sink for each sensing device. A sink error reaches the
output multiplied by R, so each half sink has 288 um2 and the
reference sink 576 um2, at L = 12 um and the W/L of 2 that sets
their current. The longer channel costs the lower half a little
headroom at ss_cold (cm_swing 14.7 mV there).} -480 330 0 0 0.2 0.2 {layer=8}
T {Sources joined only through rppd units of 21 kohm (l = 82 um): two in series (2R)
from each half, one (R) from the reference, so no quiescent current flows in them.
R times the reference current is 0.27 V to 0.47 V over the corners, so the sensed
current follows the mean of outp and outn linearly at +/-200 mV per side. Every
current error reaches the output as the relative error times R I, so R is held
15 % below its first value, which the swing allows.} 580 135 0 0 0.2 0.2 {layer=8}
T {Diode loads, 288 um2 for matching. W/L stays at 32 so that they run near
threshold and the upper half keeps 0.1 V of VDS with its gate at 0.8 V and
vdd at 1.08 V. More area would lower the pole at s, which is in the loop.} 900 -385 0 0 0.2 0.2 {layer=8}
T {Half copies of 576 um2 at L = 6 um for matching,
with half the W/L of the diodes, cascoded.
Both sides match, so their ratio error cancels.} 1600 -340 0 0 0.2 0.2 {layer=8}
T {Stacked diodes set the cascode gate, so MNm
works at exactly the VDS of MNr. 800 um2 each
for matching at about 8 uA. The reference half of
the sensing current reaches vcmfb2 through this
mirror, so its pole and the zero at twice it sit in
the loop. L = 10 um at W/L = 8 keeps the area and
moves the pair above the out1 mode: at L = 20 um
the kick rang for 600 ns at ss_hot.} 1590 150 0 0 0.2 0.2 {layer=8}
T {Cascode gate of the PMOS copies,
about 1.2 uA from vbn} 2360 -60 0 0 0.2 0.2 {layer=8}
T {Miller capacitors of 0.9 pF from the sensing sources to vcmfb2.
The differential parts cancel at vcmfb2, so the outputs carry
no extra differential load. Their feed-forward path passes the
diode and mirror poles, and at 0.9 pF it carries the loop through
the band of the out1 common-mode pair, which 0.3 pF left ringing.
A resistor in series would leave vcmfb2 uncompensated above
1/(R Cm): 100 kohm already took the margin below 10 degrees.} 40 110 0 0 0.2 0.2 {layer=8}
T {Wire loads, estimated} 2500 250 0 0 0.2 0.2 {layer=8}
N -500 -500 20 -500 {lab=vdd}
N 20 -500 820 -500 {lab=vdd}
N 820 -500 1520 -500 {lab=vdd}
N 1520 -500 1920 -500 {lab=vdd}
N 1920 -500 2320 -500 {lab=vdd}
N -500 460 20 460 {lab=vss}
N 20 460 520 460 {lab=vss}
N 520 460 1120 460 {lab=vss}
N 1120 460 1520 460 {lab=vss}
N 1520 460 1920 460 {lab=vss}
N 1920 460 2320 460 {lab=vss}
N 2320 460 2500 460 {lab=vss}
N 2500 460 2600 460 {lab=vss}
N 2600 460 2700 460 {lab=vss}
N 2700 460 2800 460 {lab=vss}
N 2800 460 2900 460 {lab=vss}
N 20 -430 20 -500 {lab=vdd}
N 20 -400 20 -430 {lab=vdd}
N 20 -370 20 -330 {lab=r}
N 20 -330 20 -230 {lab=r}
N -20 -400 -20 -330 {lab=r}
N -20 -330 20 -330 {lab=r}
N -500 -200 -20 -200 {lab=vref}
N 20 -200 25 -200 {lab=vss}
N 25 -200 25 -155 {lab=vss}
N 20 -170 20 -120 {lab=er}
N 20 -120 20 270 {lab=er}
N 20 -120 140 -120 {lab=er}
N 140 -60 140 40 {lab=c}
N 20 330 20 460 {lab=vss}
N 20 300 20 330 {lab=vss}
N -500 300 -20 300 {lab=vbn}
N 820 -430 820 -500 {lab=vdd}
N 820 -400 820 -430 {lab=vdd}
N 820 -370 820 -330 {lab=s}
N 820 -330 820 -280 {lab=s}
N 860 -400 860 -330 {lab=s}
N 860 -330 820 -330 {lab=s}
N 520 -280 820 -280 {lab=s}
N 820 -280 1120 -280 {lab=s}
N 520 -230 520 -280 {lab=s}
N 480 -200 440 -200 {lab=outp}
N 520 -200 525 -200 {lab=vss}
N 525 -200 525 -155 {lab=vss}
N 520 -170 520 -120 {lab=ea}
N 520 -120 520 -60 {lab=ea}
N 520 -60 520 270 {lab=ea}
N 520 -120 640 -120 {lab=ea}
N 640 -60 640 -20 {lab=ma}
N 640 40 640 100 {lab=c}
N 520 -60 380 -60 {lab=ea}
N 380 0 380 20 {lab=vcmfb2}
N 480 300 440 300 {lab=vbn}
N 520 330 520 460 {lab=vss}
N 520 300 520 330 {lab=vss}
N 1120 -230 1120 -280 {lab=s}
N 1080 -200 1040 -200 {lab=outn}
N 1120 -200 1125 -200 {lab=vss}
N 1125 -200 1125 -155 {lab=vss}
N 1120 -170 1120 -120 {lab=eb}
N 1120 -120 1120 -60 {lab=eb}
N 1120 -60 1120 270 {lab=eb}
N 1120 -120 1000 -120 {lab=eb}
N 1000 -60 1000 -20 {lab=mb}
N 1000 40 1000 100 {lab=c}
N 1120 -60 1260 -60 {lab=eb}
N 1260 0 1260 20 {lab=vcmfb2}
N 1080 300 1040 300 {lab=vbn}
N 1120 330 1120 460 {lab=vss}
N 1120 300 1120 330 {lab=vss}
N 640 100 1000 100 {lab=c}
N 1520 -430 1520 -500 {lab=vdd}
N 1520 -400 1520 -430 {lab=vdd}
N 1480 -400 1440 -400 {lab=r}
N 1520 -370 1520 -230 {lab=pr}
N 1480 -200 1440 -200 {lab=vbpc}
N 1520 -200 1525 -200 {lab=vdd}
N 1525 -200 1525 -155 {lab=vdd}
N 1520 330 1520 460 {lab=vss}
N 1520 300 1520 330 {lab=vss}
N 1920 -430 1920 -500 {lab=vdd}
N 1920 -400 1920 -430 {lab=vdd}
N 1880 -400 1840 -400 {lab=s}
N 1920 -370 1920 -230 {lab=ps}
N 1880 -200 1840 -200 {lab=vbpc}
N 1920 -200 1925 -200 {lab=vdd}
N 1925 -200 1925 -155 {lab=vdd}
N 1920 330 1920 460 {lab=vss}
N 1920 300 1920 330 {lab=vss}
N 1520 -170 1520 70 {lab=nr}
N 1520 70 1520 90 {lab=nr}
N 1560 120 1560 70 {lab=nr}
N 1560 70 1520 70 {lab=nr}
N 1560 120 1880 120 {lab=nr}
N 1520 120 1515 120 {lab=vss}
N 1515 120 1515 165 {lab=vss}
N 1520 150 1520 250 {lab=nm1}
N 1520 250 1520 270 {lab=nm1}
N 1560 300 1560 250 {lab=nm1}
N 1560 250 1520 250 {lab=nm1}
N 1560 300 1880 300 {lab=nm1}
N 1920 -170 1920 0 {lab=vcmfb2}
N 1920 0 1920 90 {lab=vcmfb2}
N 1920 0 2060 0 {lab=vcmfb2}
N 1920 120 1925 120 {lab=vss}
N 1925 120 1925 165 {lab=vss}
N 1920 150 1920 270 {lab=nm2}
N 2320 -430 2320 -500 {lab=vdd}
N 2320 -400 2320 -430 {lab=vdd}
N 2320 -370 2320 -330 {lab=vbpc}
N 2320 -330 2320 270 {lab=vbpc}
N 2280 -400 2280 -330 {lab=vbpc}
N 2280 -330 2320 -330 {lab=vbpc}
N 2280 300 2240 300 {lab=vbn}
N 2320 330 2320 460 {lab=vss}
N 2320 300 2320 330 {lab=vss}
N 2500 350 2500 330 {lab=s}
N 2500 410 2500 460 {lab=vss}
N 2600 350 2600 330 {lab=r}
N 2600 410 2600 460 {lab=vss}
N 2700 350 2700 330 {lab=c}
N 2700 410 2700 460 {lab=vss}
N 2800 350 2800 330 {lab=nr}
N 2800 410 2800 460 {lab=vss}
N 2900 350 2900 330 {lab=vcmfb2}
N 2900 410 2900 460 {lab=vss}
C {iopin.sym} -500 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 460 0 1 {name=p2 lab=vss}
C {ipin.sym} -500 -60 0 0 {name=p3 lab=outp}
C {ipin.sym} -500 -30 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 -200 0 0 {name=p5 lab=vref}
C {ipin.sym} -500 300 0 0 {name=p6 lab=vbn}
C {opin.sym} 2060 0 0 0 {name=p7 lab=vcmfb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MSa model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MSb model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MR model=sg13_lv_nmos spiceprefix=X w=80u l=1u ng=16 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MIa model=sg13_lv_nmos spiceprefix=X w=24u l=12u ng=6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MIb model=sg13_lv_nmos spiceprefix=X w=24u l=12u ng=6 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MIr model=sg13_lv_nmos spiceprefix=X w=48u l=12u ng=12 m=1}
C {sg13g2_pr/rppd.sym} 640 -90 0 0 {name=Ra1 model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 640 10 0 0 {name=Ra2 model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 1000 -90 0 0 {name=Rb1 model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 1000 10 0 0 {name=Rb2 model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/rppd.sym} 140 -90 0 0 {name=Rr model=rppd spiceprefix=X w=1u l=82u m=1 b=0 body=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 1 {name=MDs model=sg13_lv_pmos spiceprefix=X w=96u l=3u ng=24 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MDr model=sg13_lv_pmos spiceprefix=X w=96u l=3u ng=24 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=MPs model=sg13_lv_pmos spiceprefix=X w=96u l=6u ng=24 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MPsc model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MPr model=sg13_lv_pmos spiceprefix=X w=96u l=6u ng=24 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPrc model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 120 0 1 {name=MNrc model=sg13_lv_nmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 1 {name=MNr model=sg13_lv_nmos spiceprefix=X w=80u l=10u ng=16 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MNm model=sg13_lv_nmos spiceprefix=X w=80u l=10u ng=16 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 120 0 0 {name=MNmc model=sg13_lv_nmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MBn1 model=sg13_lv_nmos spiceprefix=X w=1u l=2u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=MBp1 model=sg13_lv_pmos spiceprefix=X w=1u l=4u ng=1 m=1}
C {sg13g2_pr/cap_cmim.sym} 380 -30 0 0 {name=Cmp model=cap_cmim spiceprefix=X w=24.5u l=24.5u m=1}
C {sg13g2_pr/cap_cmim.sym} 1260 -30 0 0 {name=Cmn model=cap_cmim spiceprefix=X w=24.5u l=24.5u m=1}
C {sg13g2_pr/cap_cpara.sym} 2500 380 0 0 {name=Cs model=cparasitic spiceprefix=X C=8f}
C {sg13g2_pr/cap_cpara.sym} 2600 380 0 0 {name=Cr model=cparasitic spiceprefix=X C=8f}
C {sg13g2_pr/cap_cpara.sym} 2700 380 0 0 {name=Cc model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 2800 380 0 0 {name=Cnr model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 2900 380 0 0 {name=Cx model=cparasitic spiceprefix=X C=10f}
C {lab_wire.sym} 20 -280 0 0 {name=l1 sig_type=std_logic lab=r}
C {lab_wire.sym} 20 200 0 0 {name=l2 sig_type=std_logic lab=er}
C {lab_wire.sym} 670 -280 0 0 {name=l3 sig_type=std_logic lab=s}
C {lab_wire.sym} 520 200 0 0 {name=l4 sig_type=std_logic lab=ea}
C {lab_wire.sym} 1120 200 0 0 {name=l5 sig_type=std_logic lab=eb}
C {lab_wire.sym} 640 -40 0 0 {name=l6 sig_type=std_logic lab=ma}
C {lab_wire.sym} 1000 -40 0 0 {name=l7 sig_type=std_logic lab=mb}
C {lab_wire.sym} 820 100 0 0 {name=l8 sig_type=std_logic lab=c}
C {lab_wire.sym} 1520 -300 0 0 {name=l9 sig_type=std_logic lab=pr}
C {lab_wire.sym} 1920 -300 0 0 {name=l10 sig_type=std_logic lab=ps}
C {lab_wire.sym} 1520 0 0 0 {name=l11 sig_type=std_logic lab=nr}
C {lab_wire.sym} 1520 200 0 0 {name=l12 sig_type=std_logic lab=nm1}
C {lab_wire.sym} 1920 200 0 0 {name=l13 sig_type=std_logic lab=nm2}
C {lab_wire.sym} 2320 0 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 25 -155 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 40 0 1 {name=l16 sig_type=std_logic lab=c}
C {lab_pin.sym} 440 -200 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 -200 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 525 -155 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1125 -155 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 20 0 1 {name=l21 sig_type=std_logic lab=vcmfb2}
C {lab_pin.sym} 1260 20 0 1 {name=l22 sig_type=std_logic lab=vcmfb2}
C {lab_pin.sym} 440 300 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1040 300 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1440 -400 0 0 {name=l25 sig_type=std_logic lab=r}
C {lab_pin.sym} 1840 -400 0 0 {name=l26 sig_type=std_logic lab=s}
C {lab_pin.sym} 1440 -200 0 0 {name=l27 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1840 -200 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1525 -155 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1925 -155 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1515 165 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1925 165 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 300 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2500 330 0 1 {name=l34 sig_type=std_logic lab=s}
C {lab_pin.sym} 2600 330 0 1 {name=l35 sig_type=std_logic lab=r}
C {lab_pin.sym} 2700 330 0 1 {name=l36 sig_type=std_logic lab=c}
C {lab_pin.sym} 2800 330 0 1 {name=l37 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2900 330 0 1 {name=l38 sig_type=std_logic lab=vcmfb2}
