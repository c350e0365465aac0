* Gain-2 bench drive at DC
.include benches/inc/supply.spice
.include benches/inc/source_dc.spice
.include benches/inc/trims.spice
