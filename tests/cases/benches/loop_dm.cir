* Two-stage differential amplifier of ideal elements in the gain-2 network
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

* Second stage, whose transconductance sets the sign of the feedback
g2p outp 0 a 0 {gm2}
g2n outn 0 0 a {gm2}
r2p outp 0 2k
r2n outn 0 2k
c2p outp 0 0.2p
c2n outn 0 0.2p
