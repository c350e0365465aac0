* Output at the ideal gain with a second and a third harmonic of set level and phase
vcm cm 0 0.6
bout od 0 v = {gain}*v(sigp,sign) + 10m + {a2}*sin(2*2*pi*1meg*time + 0.3) + {a3}*sin(3*2*pi*1meg*time + {phase3})
eoutp outp cm od 0 0.5
eoutn outn cm od 0 -0.5
