* Stage-1 tail whose sink gate is not the net that the bench reads
.lib cornerMOSlv.lib mos_tt
vtail xdut.xcore.xstage1_tail 0 {vtail}
vbtc xdut.vbtc 0 {vbtc}
vbt gate 0 {vbt}
xmtc xdut.xcore.xstage1_tail xdut.vbtc xdut.xcore.xstage1_tx 0 sg13_lv_nmos w=60.5u l=0.5u ng=11
xmt xdut.xcore.xstage1_tx gate 0 0 sg13_lv_nmos w=121u l=2u ng=22
