* Lory-split fully differential two-stage OTA
.subckt lory_split vdd vss inp inn outp outn vref ibias trim4 trim3 trim2 trim1 trim0
xbias vdd vss ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias
xcore vdd vss inp inn out1p out1n vbn ibias vbt vbtc vbp vbpc vrep vbdac vbpt vcmfb1 vcmfb1 trim4 trim3 trim2 trim1 trim0 core
xstage2 vdd vss out1p out1n outp outn vcmfb2 vdd vss stage2
xcmfb2 vdd vss outp outn vref vbn vcmfb2 cmfb2
.ends lory_split
