* bias: low-voltage cascode NMOS and PMOS bias, replica and DAC reference
.subckt bias vdd vss ibias vbn vbp vbpc vrep vbdac vbpt vbt vbtc
* ibias enters the cascode gate; Rn (27 kohm) lifts it 0.27 V above vbn, which keeps
* the stage-1 sinks saturated at ff_hot
XRn ibias vbn vss rppd w=0.5u l=54u b=0 m=1
XMNc vbn ibias nx vss sg13_lv_nmos w=4u l=1u ng=1 m=1
* every vbn mirror device is at L = 2 um, for matching in the common-mode chain
XMN0 nx vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1

* 10 uA sink for the PMOS cascode bias; Rp (25 kohm) gives the PMOS gate step,
* small enough that vbpc leaves the sink cascode XMN1c near saturation at ss_cold
XMN1c vbpc ibias n1 vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMN1 n1 vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1
XRp vbp vbpc vss rppd w=0.5u l=48u b=0 m=1
XMPc vbp vbpc px vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XMP0 px vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1

* replica of one stage-2 device, 1/5 width at 1/5 current (40 uA), sets vrep for
* cmfb1; its 4.8 um2 keeps the stage-2 current within about 1.5 % per sigma
XMN2c vrep ibias n2 vss sg13_lv_nmos w=16u l=1u ng=4 m=1
XMN2 n2 vbn vss vss sg13_lv_nmos w=32u l=2u ng=8 m=1
XMrep vrep vrep vdd vdd sg13_lv_pmos w=12u l=0.4u ng=2 m=1

* DAC reference: copy of the input device with a fixed gate step
* 10 uA into the diode side, a copy of the PMOS bias unit
XMPa ga_top vbpc pa vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XMPa0 pa vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
* about 33 mV of gate step at 10 uA, and the LSB scales with it; sized so the LSB
* stays above 1 mV with bcs resistors on slow transistors
XRd ga_top ga vss rppd w=0.5u l=7.8u b=0 m=1
* wide for a low VGS, so MA keeps VDS above VDSsat at ff_hot
XMAc ga ibias xa vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
* input-pair inversion level at 10 uA, with L = 2 um for area and low DIBL
XMA xa ga vss vss sg13_lv_nmos w=11.7u l=2u ng=2 m=1
* half of XMAc for about half its current, so xb follows xa
XMBc vbdac ibias xb vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMB xb ga_top vss vss sg13_lv_nmos w=11.7u l=2u ng=2 m=1
* The 10 uA is taken out at xb, below the cascode, because the unit diode leaves
* too little VSD at vbdac for a cascoded source at ff_hot.
XMPb xb vbpc pb vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XMPb0 pb vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
* 32 DAC units, so each unit carries 1/32 of the current step
XMPd vbdac vbdac vdd vdd sg13_lv_pmos w=80u l=2.5u ng=32 m=1

* weak-inversion PMOS diode for the cmfb1 tail, whose VSD is only VSG2 - VSG(split)
XMN3c vbpt ibias n3 vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMN3 n3 vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 m=1
XMPt vbpt vbpt vdd vdd sg13_lv_pmos w=32u l=1u ng=4 m=1

* low-density reference for the cascoded stage-1 tail, 20 uA for matching; Rt
* (11.5 kohm) splits the tail node between the two tail devices at ss_hot
XMPe0 pe vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 m=1
XMPe vbtc vbpc pe vdd sg13_lv_pmos w=32u l=1u ng=8 m=1
XRt vbtc vbt vss rppd w=0.5u l=22.1u b=0 m=1
XMTc vbt vbtc ntx vss sg13_lv_nmos w=22u l=0.5u ng=4 m=1
XMT0 ntx vbt vss vss sg13_lv_nmos w=44u l=2u ng=8 m=1

* wire loads, estimated
XCvbn vbn vss cparasitic C=20f
XCvbp vbp vss cparasitic C=15f
XCvbpc vbpc vss cparasitic C=15f
XCvrep vrep vss cparasitic C=10f
XCvbdac vbdac vss cparasitic C=10f
XCvbpt vbpt vss cparasitic C=10f
XCvbt vbt vss cparasitic C=10f
.ends bias
