* bad_line: an ideal resistor is not a kit device
.subckt bad_line a b
R1 a b 1k
.ends bad_line
