* Gain-2 outputs with a set error at each input step
.param vid=0
vsigp srcp 0 {0.9 + vid/2}
vsign srcn 0 {0.9 - vid/2}
rsigp srcp sigp 50
rsign srcn sign 50
vref vref 0 0.55

* Load the inputs so that v(sigp,sign) differs from vid
rloadp sigp 0 1k
rloadn sign 0 1k

bdiff od 0 v = 2*v(sigp,sign) + (v(sigp,sign) > 50m ? {err_p} : (v(sigp,sign) < -50m ? {err_m} : {err_z}))
bcm cm 0 v = v(vref) + (v(sigp,sign) > 50m ? {cm_p} : (v(sigp,sign) < -50m ? {cm_m} : {cm_z}))
eoutp outp cm od 0 0.5
eoutn outn cm od 0 -0.5
