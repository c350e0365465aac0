* Only one output is driven
vref vref 0 0.6
bcode code 0 v = v(g1) > 0.6 ? (v(g0) > 0.6 ? 8 : 4) : (v(g0) > 0.6 ? 2 : 1)
boutp outp 0 v = 0.6 + 0.5*v(code)*v(sigp,sign)
