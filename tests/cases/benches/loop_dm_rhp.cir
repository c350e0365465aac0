* Two-stage differential amplifier whose first stage holds a right-half-plane pole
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

* First stage, inverted, with a negative conductance larger than r1's, so the pole lies at
* (gneg - 1/r1)/(2 pi c1) in the right half-plane and the DC loop gain keeps its sign
g1 a 0 yn yp 1m
r1 a 0 300k
gneg a 0 0 a {gneg}
c1 a 0 {c1}

* Second stage
g2p outp 0 a 0 2m
g2n outn 0 0 a 2m
r2p outp 0 2k
r2n outn 0 2k
c2p outp 0 {c2}
c2n outn 0 {c2}
