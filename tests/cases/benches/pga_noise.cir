* Ideal version whose only noise is one resistor referred to its input
* The capacitor puts a corner at 1 MHz, so the value depends on the frequency read.
vref vref 0 0.6
rnoise nz 0 {rnoise}
cnoise nz 0 {cnoise}
bamp od 0 v = {gain}*(v(sigp,sign) + v(nz))
eoutp outp vref od 0 0.5
eoutn outn vref od 0 -0.5
