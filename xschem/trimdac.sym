v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -80 100 -80 100 80 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} -8 -75 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
T {vss} -8 63 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbdac dir=in sim_pinnumber=3}
T {vbdac} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=trim4 dir=in sim_pinnumber=4}
T {trim4} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim3 dir=in sim_pinnumber=5}
T {trim3} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=trim2 dir=in sim_pinnumber=6}
T {trim2} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=trim1 dir=in sim_pinnumber=7}
T {trim1} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=trim0 dir=in sim_pinnumber=8}
T {trim0} -95 44 0 0 0.2 0.2 {}
L 4 100 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=trimp dir=inout sim_pinnumber=9}
T {trimp} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=trimn dir=inout sim_pinnumber=10}
T {trimn} 95 4 0 1 0.2 0.2 {}
T {@symname} -100 85 0 0 0.3 0.3 {}
T {@name} -100 -105 0 0 0.3 0.3 {}
