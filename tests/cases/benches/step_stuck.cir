* Outputs that never leave their common mode
voutp outp 0 0.6
voutn outn 0 0.6
