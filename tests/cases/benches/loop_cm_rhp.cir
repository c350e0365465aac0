* Common-mode loop of ideal elements with a right-half-plane pole, opened between x and y
* Controlled load gates
rgate y 0 50k
cgate y 0 100f

* Controlled stage, inverted, with a negative conductance larger than rstage's, so the pole
* lies at (gneg - 1/rstage)/(2 pi c_stage) in the right half-plane
gstage c 0 0 y {gm_stage}
rstage c 0 100k
gneg c 0 0 c {gneg}
cstage c 0 {c_stage}

* Error amplifier, which drives the break from x
gerror 0 x c 0 2m
rerror x 0 20k
cerror x 0 {c_error}
