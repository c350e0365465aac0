* Lory-split top level with a common-mode loop opened for injection

* vcmfb1 split at the core's pins into the cmfb1 output (x) and the stage-1 load gates (y)
.subckt lory_split_cm1 vdd vss inp inn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 cm1x cm1y
xbias vdd vss ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias
xcore vdd vss inp inn out1p out1n vbn ibias vbt vbtc vbp vbpc vrep vbdac vbpt cm1x cm1y trim4 trim3 trim2 trim1 trim0 core
xstage2 vdd vss out1p out1n outp outn vcmfb2 vdd vss stage2
xcmfb2 vdd vss outp outn vref vbn vcmfb2 cmfb2
.ends lory_split_cm1

* vcmfb2 split into the cmfb2 output (x) and the stage-2 load gates (y)
.subckt lory_split_cm2 vdd vss inp inn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 cm2x cm2y
xbias vdd vss ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias
xcore vdd vss inp inn out1p out1n vbn ibias vbt vbtc vbp vbpc vrep vbdac vbpt vcmfb1 vcmfb1 trim4 trim3 trim2 trim1 trim0 core
xstage2 vdd vss out1p out1n outp outn cm2y vdd vss stage2
xcmfb2 vdd vss outp outn vref vbn cm2x cmfb2
.ends lory_split_cm2

* out1 brought out for forcing, cmfb1 held at its DC point by an L-C break
.subckt lory_split_out1 vdd vss inp inn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 out1p out1n vrep
xbias vdd vss ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias
xcore vdd vss inp inn out1p out1n vbn ibias vbt vbtc vbp vbpc vrep vbdac vbpt vcmfb1 vload1 trim4 trim3 trim2 trim1 trim0 core
lhold vcmfb1 vload1 1g
chold vload1 vss 1
xstage2 vdd vss out1p out1n outp outn vcmfb2 vdd vss stage2
xcmfb2 vdd vss outp outn vref vbn vcmfb2 cmfb2
.ends lory_split_out1
