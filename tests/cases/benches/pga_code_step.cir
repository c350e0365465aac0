* First-order output toward the gain that the pins select, with its own time constant on each edge
vref vref 0 0.6
bcode code 0 v = v(g1)*{pins} > 0.6 ? (v(g0)*{pins} > 0.6 ? 8 : 4) : (v(g0)*{pins} > 0.6 ? 2 : 1)
bslew 0 od i = (v(code)*v(sigp,sign) - v(od)) / (v(code)*v(sigp,sign) > v(od) ? {tau_up} : {tau_down})
cslew od 0 1

* Common-mode bumps of set height in the 200 ns after each edge
vcm cm 0 pwl(0 0.6 150n 0.6 151n {0.6 + cm_up} 160n {0.6 + cm_up} 161n 0.6
+ 750n 0.6 751n {0.6 - cm_down} 760n {0.6 - cm_down} 761n 0.6)
eoutp outp cm od 0 0.5
eoutn outn cm od 0 -0.5
