* First-order output with its own time constant on each edge
vcm cm 0 0.6
bslew 0 od i = (2*v(sigp,sign) - v(od)) / (2*v(sigp,sign) > v(od) ? {tau_rise} : {tau_fall})
cslew od 0 1
eoutp outp cm od 0 0.5
eoutn outn cm od 0 -0.5
