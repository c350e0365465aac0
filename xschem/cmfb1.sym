v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -70 100 -70 100 70 -100 70 -100 -70 {}
L 4 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} -8 -65 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout sim_pinnumber=2}
T {vss} -8 53 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=out1p dir=in sim_pinnumber=3}
T {out1p} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=out1n dir=in sim_pinnumber=4}
T {out1n} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vrep dir=in sim_pinnumber=5}
T {vrep} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vbpt dir=in sim_pinnumber=6}
T {vbpt} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vbpc dir=in sim_pinnumber=7}
T {vbpc} -95 24 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcmfb1 dir=out sim_pinnumber=8}
T {vcmfb1} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 75 0 0 0.3 0.3 {}
T {@name} -100 -95 0 0 0.3 0.3 {}
