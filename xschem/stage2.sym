v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} -8 -55 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
T {vss} -8 43 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=out1p dir=in sim_pinnumber=3}
T {out1p} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=out1n dir=in sim_pinnumber=4}
T {out1n} -95 -6 0 0 0.2 0.2 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=outp dir=out sim_pinnumber=5}
T {outp} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=outn dir=out sim_pinnumber=6}
T {outn} 95 4 0 1 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vcmfb2 dir=in sim_pinnumber=7}
T {vcmfb2} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=cc12 dir=in sim_pinnumber=8}
T {cc12} -95 34 0 0 0.2 0.2 {}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=cc1 dir=in sim_pinnumber=9}
T {cc1} 12 43 0 0 0.2 0.2 {}
T {@symname} -100 65 0 0 0.3 0.3 {}
T {@name} -100 -85 0 0 0.3 0.3 {}
