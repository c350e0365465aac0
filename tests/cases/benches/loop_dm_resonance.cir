* Two-stage differential amplifier with a lightly damped pole pair between its stages
* Network, with the sources at AC ground through 50 ohm
rsigp sigp 0 50
rsign sign 0 50
rinp sigp xp 15k
rinn sign xn 15k
rfp xp outn 30k
rfn xn outp 30k
cloadp outp 0 1p
cloadn outn 0 1p

* Amplifier inputs
rinputp yp 0 20k
rinputn yn 0 20k
cinput yp yn 50f

* First stage
g1 a 0 yp yn 1m
r1 a 0 300k
c1 a 0 {c1}

* Resonator at n, whose inductor is a gyrator (gturn, gback) on cturn, poles at g_res/(2 pi 10p)
gdrive 0 n a 0 1m
rres n 0 {r_res}
cres n 0 10p
gturn n 0 q 0 {g_res}
gback 0 q n 0 {g_res}
cturn q 0 10p

* First-stage output plus the resonator's band-pass output, a zero pair at the pole frequency
gdirect 0 o a 0 1m
gpeak 0 o n 0 {g_peak}
rsum o 0 1k

* Second stage, driven from the sum
g2p outp 0 o 0 2m
g2n outn 0 0 o 2m
r2p outp 0 2k
r2n outn 0 2k
c2p outp 0 0.2p
c2n outn 0 0.2p
