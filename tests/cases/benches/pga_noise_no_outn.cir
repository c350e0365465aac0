* Only one output is driven, and the version keeps its input noise source
vref vref 0 0.6
rnoise nz 0 10k
bamp outp 0 v = 0.6 + {gain}*(v(sigp,sign) + v(nz))
