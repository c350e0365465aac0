* Gain pins of lory_split_pga, from the ideal gain: g1 g0 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8
.param gain=2
vg1 g1 0 {gain > 3 ? vdd : 0}
vg0 g0 0 {(gain == 2 || gain == 8) ? vdd : 0}
