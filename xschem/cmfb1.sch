v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb1: PMOS split-pair error amplifier for the first stage} -260 -520 0 0 0.4 0.4 {}
T {Tail, 2 x the weak-inversion diode, 19 uA
with a saturation voltage near 0.1 V} 380 -330 0 0 0.2 0.2 {layer=8}
T {Split halves in weak inversion,
wide for a low VSG, because the
tail has only VSG2 - VSG(split)
of headroom} 295 -80 0 0 0.2 0.2 {layer=8}
T {Reference side, the sum
of the two halves} -200 -70 0 0 0.2 0.2 {layer=8}
T {Equal diode loads, so the loop settles where out1
equals vrep. 18 um2 each for matching, no larger
because the s pole must stay far above the loop.} 40 200 0 0 0.2 0.2 {layer=8}
T {Split-side current mirrored 1:1
into the diode that sets vcmfb1} 860 100 0 0 0.2 0.2 {layer=8}
T {Cascode matches the stage-1 load stack,
so the controlled copy holds its ratio} 860 -200 0 0 0.2 0.2 {layer=8}
N -260 -400 740 -400 {lab=vdd}
N -260 300 740 300 {lab=vss}
N -260 -300 240 -300 {lab=vbpt}
N 280 -330 280 -400 {lab=vdd}
N 280 -300 280 -330 {lab=vdd}
N 280 -270 280 -220 {lab=t1}
N 20 -220 280 -220 {lab=t1}
N 280 -220 500 -220 {lab=t1}
N 20 -150 20 -220 {lab=t1}
N 20 -120 20 -150 {lab=t1}
N -260 -120 -20 -120 {lab=vrep}
N 20 -90 20 60 {lab=r}
N 280 -150 280 -220 {lab=t1}
N 280 -120 280 -150 {lab=t1}
N 200 -120 240 -120 {lab=out1p}
N 280 -90 280 0 {lab=s}
N 500 -150 500 -220 {lab=t1}
N 500 -120 500 -150 {lab=t1}
N 420 -120 460 -120 {lab=out1n}
N 500 -90 500 0 {lab=s}
N -20 120 -20 60 {lab=r}
N -20 60 20 60 {lab=r}
N 20 60 20 90 {lab=r}
N 20 150 20 300 {lab=vss}
N 20 120 20 150 {lab=vss}
N 280 0 350 0 {lab=s}
N 350 0 420 0 {lab=s}
N 420 0 500 0 {lab=s}
N 350 0 350 90 {lab=s}
N 350 150 350 300 {lab=vss}
N 350 120 350 150 {lab=vss}
N 390 120 420 120 {lab=s}
N 420 120 700 120 {lab=s}
N 420 120 420 0 {lab=s}
N 740 150 740 300 {lab=vss}
N 740 120 740 150 {lab=vss}
N 740 -330 740 -400 {lab=vdd}
N 740 -300 740 -330 {lab=vdd}
N 740 -270 740 -190 {lab=pz}
N 660 -160 700 -160 {lab=vbpc}
N 740 -160 745 -160 {lab=vdd}
N 745 -160 745 -205 {lab=vdd}
N 740 -130 740 -60 {lab=vcmfb1}
N 740 -60 740 90 {lab=vcmfb1}
N 780 -300 840 -300 {lab=vcmfb1}
N 840 -300 840 -60 {lab=vcmfb1}
N 740 -60 840 -60 {lab=vcmfb1}
N 840 -60 960 -60 {lab=vcmfb1}
C {iopin.sym} -260 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 -30 0 0 {name=p3 lab=out1p}
C {ipin.sym} -260 0 0 0 {name=p4 lab=out1n}
C {ipin.sym} -260 -120 0 0 {name=p5 lab=vrep}
C {ipin.sym} -260 -300 0 0 {name=p6 lab=vbpt}
C {ipin.sym} -260 30 0 0 {name=p7 lab=vbpc}
C {opin.sym} 960 -60 0 0 {name=p8 lab=vcmfb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=Mt model=sg13_lv_pmos spiceprefix=X w=64u l=1u ng=8 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -120 0 0 {name=MSa model=sg13_lv_pmos spiceprefix=X w=30u l=0.5u ng=6 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -120 0 0 {name=MSb model=sg13_lv_pmos spiceprefix=X w=30u l=0.5u ng=6 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MR model=sg13_lv_pmos spiceprefix=X w=60u l=0.5u ng=12 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 120 0 1 {name=MDs model=sg13_lv_nmos spiceprefix=X w=12u l=1.5u ng=3 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MDr model=sg13_lv_nmos spiceprefix=X w=12u l=1.5u ng=3 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 120 0 0 {name=MNm model=sg13_lv_nmos spiceprefix=X w=12u l=1.5u ng=3 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -160 0 0 {name=MPdc model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u ng=4 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 1 {name=MPd model=sg13_lv_pmos spiceprefix=X w=16u l=1u ng=4 m=1}
C {lab_wire.sym} 160 -220 0 0 {name=l1 sig_type=std_logic lab=t1}
C {lab_wire.sym} 20 20 0 0 {name=l2 sig_type=std_logic lab=r}
C {lab_wire.sym} 460 0 0 0 {name=l3 sig_type=std_logic lab=s}
C {lab_wire.sym} 740 -230 0 0 {name=l4 sig_type=std_logic lab=pz}
C {lab_pin.sym} 200 -120 0 0 {name=l5 sig_type=std_logic lab=out1p}
C {lab_pin.sym} 420 -120 0 0 {name=l6 sig_type=std_logic lab=out1n}
C {lab_pin.sym} 660 -160 0 0 {name=l7 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 745 -205 0 1 {name=l8 sig_type=std_logic lab=vdd}
