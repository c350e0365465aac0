* Common-mode loop of ideal elements with a phase lead below the crossover, opened between x and y
* Controlled load gates
rgate y 0 50k
cgate y 0 100f

* Controlled stage
gstage c 0 y 0 {gm_stage}
rstage c 0 100k
cstage c 0 {c_stage}

* Lead divider, zero at 1/(2 pi r_lead c_lead) and its pole higher by (r_lead + 1meg)/1meg
rlead c d {r_lead}
clead c d {c_lead}
rdivider d 0 1meg

* Error amplifier, which senses the divider and drives the break from x
gerror 0 x d 0 2m
rerror x 0 20k
cerror x 0 0.5p
