* Stage with a set input offset per code and only out1p driven
* zero, lsb_up, lsb_down and gain come from the test
.param code=16
vsupply vdd 0 1.2

* Input offset with its own slope on either side of code 16
bos os 0 v = {zero + (code >= 16 ? lsb_up : lsb_down)*(code - 16)}

* out1n is left undriven
.subckt fake_core inp inn out1p out1n os
bdiff d 0 v = {gain}*(v(inp) - v(inn) + v(os))
vcmo cmo 0 0.6
eoutp out1p cmo d 0 0.5
.ends
xdut inp inn out1p out1n os fake_core
