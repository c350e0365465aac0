* Only one output is driven
vref vref 0 0.55
eoutp outp vref sigp sign {gain}
