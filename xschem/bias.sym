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
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=in sim_pinnumber=3}
T {ibias} -95 -6 0 0 0.2 0.2 {}
L 4 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=vbn dir=out sim_pinnumber=4}
T {vbn} 95 -76 0 1 0.2 0.2 {}
L 4 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vbp dir=out sim_pinnumber=5}
T {vbp} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vbpc dir=out sim_pinnumber=6}
T {vbpc} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=vrep dir=out sim_pinnumber=7}
T {vrep} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=vbdac dir=out sim_pinnumber=8}
T {vbdac} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
B 5 117.5 27.5 122.5 32.5 {name=vbpt dir=out sim_pinnumber=9}
T {vbpt} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vbt dir=out sim_pinnumber=10}
T {vbt} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vbtc dir=out sim_pinnumber=11}
T {vbtc} 95 64 0 1 0.2 0.2 {}
T {@symname} -100 125 0 0 0.3 0.3 {}
T {@name} -100 -145 0 0 0.3 0.3 {}
