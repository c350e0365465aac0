* Supply, bias current and reference of the gain-2 bench
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 0.6
