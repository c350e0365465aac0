* Gain-2 feedback network and ADC load

* Rin is one rppd unit (15 kOhm at typ), Rf two in series (30 kOhm).
* w = 1 um keeps the head resistance small against the body.
.subckt gain2_network sigp sign sump sumn outp outn vss
XRinp sigp sump vss rppd w=1u l=58.1u b=0 m=1
XRinn sign sumn vss rppd w=1u l=58.1u b=0 m=1

* Rf crosses over: sump (the OTA's inp) takes outn, so the loop is negative
* and v(outp,outn) = +2 v(sigp,sign).
XRfp1 sump fbp vss rppd w=1u l=58.1u b=0 m=1
XRfp2 fbp outn vss rppd w=1u l=58.1u b=0 m=1
XRfn1 sumn fbn vss rppd w=1u l=58.1u b=0 m=1
XRfn2 fbn outp vss rppd w=1u l=58.1u b=0 m=1

* ADC sampling capacitance, 1 pF MIM on each output
XCloadp outp vss cap_cmim w=25.77u l=25.77u
XCloadn outn vss cap_cmim w=25.77u l=25.77u
.ends gain2_network
