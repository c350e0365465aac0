* Common-mode loop of ideal elements, opened between x and y
* Controlled load gates
rgate y 0 50k
cgate y 0 100f

* Controlled stage
gstage c 0 y 0 {gm_stage}
rstage c 0 100k
cstage c 0 {c_stage}

* Error amplifier, which drives the break from x
gerror 0 x c 0 2m
rerror x 0 20k
cerror x 0 0.5p
