* Amplifier with only one output driven
rsigp sigp 0 50
rsign sign 0 50
rinp sigp xp 15k
rinn sign xn 15k
rfn xn outp 30k
rinputp yp 0 20k
rinputn yn 0 20k
g1 a 0 yp yn 1m
r1 a 0 300k
c1 a 0 8p
g2p outp 0 a 0 2m
r2p outp 0 2k
