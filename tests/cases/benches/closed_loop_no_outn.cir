* Only one output is driven
.param vid=0
vsigp srcp 0 {0.9 + vid/2}
vsign srcn 0 {0.9 - vid/2}
rsigp srcp sigp 50
rsign srcn sign 50
vref vref 0 0.55
eoutp outp vref sigp sign 1
