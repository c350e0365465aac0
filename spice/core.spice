* Lory-split core: first stage, its common-mode loop and the trim DAC
.subckt core vdd vss inp inn out1p out1n vbn vbp vbpc vrep vbdac vbpt trim4 trim3 trim2 trim1 trim0
xstage1 vdd vss inp inn out1p out1n vbn vbp vbpc vcmfb1 trimp trimn stage1
xcmfb1 vdd vss out1p out1n vrep vbpt vbpc vcmfb1 cmfb1
xtrimdac vdd vss vbdac trim4 trim3 trim2 trim1 trim0 trimp trimn trimdac
.ends core
