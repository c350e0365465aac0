* Outputs with a set gain error and offset, and a set common-mode error at each input
vref vref 0 0.55

* Load the inputs so that v(sigp,sign) differs from the source
rloadp sigp 0 1k
rloadn sign 0 1k

bdiff od 0 v = {gain}*(1 + {gain_err})*v(sigp,sign) + {offset}
bcm cm 0 v = v(vref) + (v(sigp,sign) > 1m ? {cm_p} : (v(sigp,sign) < -1m ? {cm_m} : {cm_z}))
eoutp outp cm od 0 0.5
eoutn outn cm od 0 -0.5
