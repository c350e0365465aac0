* Common-mode loop of ideal elements with a lightly damped pole pair, opened between x and y
* Controlled load gates
rgate y 0 50k
cgate y 0 100f

* Controlled stage
gstage c 0 y 0 {gm_stage}
rstage c 0 100k
cstage c 0 {c_stage}

* Resonator at n, whose inductor is a gyrator (gturn, gback) on cturn, poles at g_res/(2 pi 10p)
gdrive 0 n c 0 1m
rres n 0 {r_res}
cres n 0 10p
gturn n 0 q 0 {g_res}
gback 0 q n 0 {g_res}
cturn q 0 10p

* Stage output plus the resonator's band-pass output, a zero pair at the pole frequency
gdirect 0 o c 0 1m
gpeak 0 o n 0 {g_peak}
rsum o 0 1k

* Error amplifier, which senses the sum and drives the break from x
gerror 0 x o 0 2m
rerror x 0 20k
cerror x 0 0.5p
