* Resistive load plus a current that is large only before the averaging window
vdd vdd 0 {vdd}
rload vdd 0 {rload}
iload vdd 0 pwl(0 5m 1u 5m 1.01u 0 1.5u 0 1.501u 0.2m 2u 0.2m)
