v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} -8 -95 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
T {vss} -8 83 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in sim_pinnumber=3}
T {inp} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in sim_pinnumber=4}
T {inn} -95 -66 0 0 0.2 0.2 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=out1p dir=out sim_pinnumber=5}
T {out1p} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=out1n dir=out sim_pinnumber=6}
T {out1n} 95 -16 0 1 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbn dir=in sim_pinnumber=7}
T {vbn} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbnc dir=in sim_pinnumber=8}
T {vbnc} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbt dir=in sim_pinnumber=9}
T {vbt} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vbtc dir=in sim_pinnumber=10}
T {vbtc} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbp dir=in sim_pinnumber=11}
T {vbp} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbpc dir=in sim_pinnumber=12}
T {vbpc} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vcmfb1 dir=in sim_pinnumber=13}
T {vcmfb1} -95 74 0 0 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=trimp dir=inout sim_pinnumber=14}
T {trimp} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=trimn dir=inout sim_pinnumber=15}
T {trimn} 95 44 0 1 0.2 0.2 {}
T {@symname} -100 125 0 0 0.3 0.3 {}
T {@name} -100 -145 0 0 0.3 0.3 {}
