* Outputs held by DC sources, so the version has no gain
vref vref 0 0.6
voutp outp 0 0.6
voutn outn 0 0.6
