* out1 nodes of ideal elements: conductance to ground and, like a cross-coupled PMOS
* pair, a current taken from each node that grows with the other node
.subckt cancel_stand_in out1p out1n vrep
vrep vrep 0 0.6
rselfp out1p 0 {1/g_self}
rselfn out1n 0 {1/g_self}
gcrossp out1p 0 out1n 0 {g_cross}
gcrossn out1n 0 out1p 0 {g_cross}
rcouple out1p out1n {r_couple}
.ends cancel_stand_in

* Summing nodes of the gain-2 network, which the bench holds behind its chokes
rsump sump 0 10k
rsumn sumn 0 10k

xdut o1p o1n vrepx cancel_stand_in
