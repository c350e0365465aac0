* Output common mode as a second-order loop that follows the DC point
* DC point, stepped by the bench with alterparam
.param vid=0
.param zeta={vid < -0.1 ? zeta_m : (vid > 0.1 ? zeta_p : zeta_z)}
.param omega={vid < -0.1 ? omega_m : (vid > 0.1 ? omega_p : omega_z)}
vref vref 0 0.6

* Outputs of 1 pF, each damped to vref by 2 zeta omega times its capacitance
coutp outp 0 1p
coutn outn 0 1p
gdampp outp vref outp vref {2*zeta*omega*1e-12}
gdampn outn vref outn vref {2*zeta*omega*1e-12}

* Integrator of 1 pF on the common-mode error, which pulls both outputs back
gsensep 0 w outp vref {omega*0.5e-12}
gsensen 0 w outn vref {omega*0.5e-12}
cint w 0 1p
gpullp outp 0 w 0 {omega*1e-12}
gpulln outn 0 w 0 {omega*1e-12}
