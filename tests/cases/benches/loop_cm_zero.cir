* Common-mode loop of ideal elements with a left-half-plane zero near the crossover
* Controlled load gates
rgate y 0 50k
cgate y 0 100f

* Controlled stage, whose capacitor has a series resistor for the zero
gstage c 0 y 0 {gm_stage}
rstage c 0 100k
cstage c z {c_stage}
rzero z 0 {r_zero}

* Error amplifier, which drives the break from x
gerror 0 x c 0 2m
rerror x 0 20k
cerror x 0 {c_error}
