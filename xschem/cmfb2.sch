v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb2: NMOS split-pair error amplifier for the output common mode} -260 -420 0 0 0.4 0.4 {}
T {Diode loads on both sides. L = 1 um,
so XMPm copies with little length
modulation.} 90 -265 0 0 0.2 0.2 {layer=8}
T {Split-side current, four times into
the diode of the controlled loads} 820 -190 0 0 0.2 0.2 {layer=8}
T {Split halves in weak inversion, the reference
side is their sum. L = 1 um gives each half
20 um2, because their offset reaches the
output directly.} 300 175 0 0 0.2 0.2 {layer=8}
T {Same length as the controlled loads,
so the 3.6 x copy tracks over corners} 820 60 0 0 0.2 0.2 {layer=8}
T {Tail, 2 x the bias unit, 20 uA} 380 265 0 0 0.2 0.2 {layer=8}
T {Wire loads, estimated} 880 200 0 0 0.2 0.2 {layer=8}
N -260 -300 720 -300 {lab=vdd}
N -260 400 1200 400 {lab=vss}
N 20 -190 20 -300 {lab=vdd}
N 20 -160 20 -190 {lab=vdd}
N -20 -160 -20 -100 {lab=r}
N -20 -100 20 -100 {lab=r}
N 20 -130 20 -100 {lab=r}
N 20 -100 20 50 {lab=r}
N -260 80 -20 80 {lab=vref}
N 20 110 20 160 {lab=t2}
N 20 80 25 80 {lab=vss}
N 25 80 25 125 {lab=vss}
N 280 50 280 -60 {lab=s}
N 200 80 240 80 {lab=outp}
N 280 110 280 160 {lab=t2}
N 280 80 285 80 {lab=vss}
N 285 80 285 125 {lab=vss}
N 500 50 500 -60 {lab=s}
N 420 80 460 80 {lab=outn}
N 500 110 500 160 {lab=t2}
N 500 80 505 80 {lab=vss}
N 505 80 505 125 {lab=vss}
N 280 -60 350 -60 {lab=s}
N 350 -60 420 -60 {lab=s}
N 420 -60 500 -60 {lab=s}
N 350 -190 350 -300 {lab=vdd}
N 350 -160 350 -190 {lab=vdd}
N 350 -130 350 -60 {lab=s}
N 390 -160 420 -160 {lab=s}
N 420 -160 680 -160 {lab=s}
N 420 -160 420 -60 {lab=s}
N 720 -190 720 -300 {lab=vdd}
N 720 -160 720 -190 {lab=vdd}
N 720 -130 720 -20 {lab=vcmfb2}
N 680 80 680 20 {lab=vcmfb2}
N 680 20 720 20 {lab=vcmfb2}
N 720 -20 720 20 {lab=vcmfb2}
N 720 20 720 50 {lab=vcmfb2}
N 720 -20 880 -20 {lab=vcmfb2}
N 720 110 720 400 {lab=vss}
N 720 80 720 110 {lab=vss}
N 20 160 280 160 {lab=t2}
N 280 160 500 160 {lab=t2}
N 280 250 280 160 {lab=t2}
N -260 280 240 280 {lab=vbn}
N 280 310 280 400 {lab=vss}
N 280 280 280 310 {lab=vss}
N 900 270 900 250 {lab=s}
N 900 330 900 400 {lab=vss}
N 1000 270 1000 250 {lab=r}
N 1000 330 1000 400 {lab=vss}
N 1100 270 1100 250 {lab=t2}
N 1100 330 1100 400 {lab=vss}
N 1200 270 1200 250 {lab=vcmfb2}
N 1200 330 1200 400 {lab=vss}
C {iopin.sym} -260 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 0 0 0 {name=p3 lab=outp}
C {ipin.sym} -260 30 0 0 {name=p4 lab=outn}
C {ipin.sym} -260 80 0 0 {name=p5 lab=vref}
C {ipin.sym} -260 280 0 0 {name=p6 lab=vbn}
C {opin.sym} 880 -20 0 0 {name=p7 lab=vcmfb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 280 0 0 {name=Mt model=sg13_lv_nmos spiceprefix=X w=16u l=2u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 80 0 0 {name=MSa model=sg13_lv_nmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=MSb model=sg13_lv_nmos spiceprefix=X w=20u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MR model=sg13_lv_nmos spiceprefix=X w=40u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 370 -160 0 1 {name=MDs model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MDr model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=MPm model=sg13_lv_pmos spiceprefix=X w=64u l=1u ng=16 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MNd model=sg13_lv_nmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=Cs model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=Cr model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=Ct2 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=Cvcmfb2 model=cparasitic spiceprefix=X C=10f}
C {lab_wire.sym} 20 -20 0 0 {name=l1 sig_type=std_logic lab=r}
C {lab_wire.sym} 460 -60 0 0 {name=l2 sig_type=std_logic lab=s}
C {lab_wire.sym} 400 160 0 0 {name=l3 sig_type=std_logic lab=t2}
C {lab_pin.sym} 200 80 0 0 {name=l4 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 80 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 25 125 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 285 125 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 505 125 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 250 0 1 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 1000 250 0 1 {name=l10 sig_type=std_logic lab=r}
C {lab_pin.sym} 1100 250 0 1 {name=l11 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1200 250 0 1 {name=l12 sig_type=std_logic lab=vcmfb2}
