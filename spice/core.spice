* Lory-split core: first stage, its common-mode loop and the trim DAC
* The cmfb1 output (vcmfb1) and the stage-1 controlled-load gates (vload1) are separate
* pins, joined by the level above, so that loop_cm1 can open the loop at the core's edge.
.subckt core vdd vss inp inn out1p out1n vbn vbnc vbt vbtc vbp vbpc vrep vbdac vbpt vcmfb1 vload1 trim4 trim3 trim2 trim1 trim0
xstage1 vdd vss inp inn out1p out1n vbn vbnc vbt vbtc vbp vbpc vload1 trimp trimn stage1
xcmfb1 vdd vss out1p out1n vrep vbpt vbpc vcmfb1 cmfb1
xtrimdac vdd vss vbdac trim4 trim3 trim2 trim1 trim0 trimp trimn trimdac
.ends core
