* Lory-split programmable-gain version: the amplifier with its gain network on the chip
* sigp, sign: source inputs; g1 g0: gain code (00 gain 1, 01 gain 2, 10 gain 4, 11 gain 8).
* The network's decoded controls switch the stage-2 Miller parts: g1b (high at gains 1 and 2)
* drives cc12, gain1 (high at gain 1) drives cc1.
.subckt lory_split_pga vdd vss sigp sign outp outn vref ibias trim4 trim3 trim2 trim1 trim0 g1 g0
xbias vdd vss ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias
xcore vdd vss sump sumn out1p out1n vbn ibias vbt vbtc vbp vbpc vrep vbdac vbpt vcmfb1 vcmfb1 trim4 trim3 trim2 trim1 trim0 core
xstage2 vdd vss out1p out1n outp outn vcmfb2 g1b gain1 stage2
xcmfb2 vdd vss outp outn vref vbn vcmfb2 cmfb2
xnet vdd vss sigp sign outp outn sump sumn g1 g0 g1b gain1 pga
.ends lory_split_pga
