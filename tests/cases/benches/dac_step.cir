* Set input offset per code, with an extra step from code 15 to 16
* zero, lsb and delta come from the test
.param code=16
vref vref 0 0.6
bout od 0 v = {3*(zero + lsb*(code - 16) + (code >= 16 ? delta : 0))}
eoutp outp vref od 0 0.5
eoutn outn vref od 0 -0.5
