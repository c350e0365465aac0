* Only one output is driven
vcm cm 0 0.6
eoutp outp cm sigp sign 1
