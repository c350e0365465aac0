* Two-stage differential amplifier with a left-half-plane zero near the loop crossover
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

* First stage, whose capacitor has a series resistor for the zero
g1 a 0 yp yn 1m
r1 a 0 300k
c1 a z {c1}
rz z 0 {rz}

* Second stage, with a low pole that the zero offsets
g2p outp 0 a 0 2m
g2n outn 0 0 a 2m
r2p outp 0 2k
r2n outn 0 2k
c2p outp 0 {c2}
c2n outn 0 {c2}
