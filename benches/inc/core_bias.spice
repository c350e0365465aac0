* Supply and bias of the core bench, from ibias through the bias leaf
.include build/netlist/bias.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc bias
