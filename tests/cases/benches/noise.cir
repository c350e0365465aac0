* Ideal amplifier whose only noise is one resistor referred to its input
* The capacitor puts a corner at 1 MHz, so the value depends on the frequency read.
rinp sigp sump 15k
rinn sign sumn 15k
rfp sump outn 30k
rfn sumn outp 30k
rnoise nz 0 {rnoise}
cnoise nz 0 {cnoise}
bamp od 0 v = 40*(v(inp,inn) + v(nz))
eoutp outp 0 od 0 0.5
eoutn outn 0 od 0 -0.5
