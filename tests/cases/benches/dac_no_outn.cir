* Set offsets with only one output driven
* zero, lsb_up and lsb_down come from the test
.param code=16
vref vref 0 0.6
bout od 0 v = {3*(zero + (code >= 16 ? lsb_up : lsb_down)*(code - 16))}
eoutp outp vref od 0 0.5
* outn is left undriven
