* Supply source under another name
vsupply vdd 0 {vdd}
rload vdd 0 2.4k
