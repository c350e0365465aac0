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
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=sigp dir=in sim_pinnumber=3}
T {sigp} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=sign dir=in sim_pinnumber=4}
T {sign} -95 -26 0 0 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=outp dir=inout sim_pinnumber=5}
T {outp} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=outn dir=inout sim_pinnumber=6}
T {outn} 95 34 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=sump dir=out sim_pinnumber=7}
T {sump} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=sumn dir=out sim_pinnumber=8}
T {sumn} 95 -26 0 1 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=g1 dir=in sim_pinnumber=9}
T {g1} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=g0 dir=in sim_pinnumber=10}
T {g0} -95 34 0 0 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=g1b dir=out sim_pinnumber=11}
T {g1b} 95 54 0 1 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=gain1 dir=out sim_pinnumber=12}
T {gain1} -95 54 0 0 0.2 0.2 {}
T {@symname} -100 85 0 0 0.3 0.3 {}
T {@name} -100 -105 0 0 0.3 0.3 {}
