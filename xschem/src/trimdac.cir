* trimdac: 5-bit offset-binary current DAC into the stage-1 loads
.subckt trimdac vdd vss vbdac trim4 trim3 trim2 trim1 trim0 trimp trimn
* W/L = 1 keeps VDSsat below 0.14 V, and the area gives 1.9 % current sigma
XMU0 u0 vbdac vdd vdd sg13_lv_pmos w=2.5u l=2.5u ng=1 m=1
* switches in triode, one finger per unit so every unit sees the same drop
XMSP0 trimp trimb0 u0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMSN0 trimn trim0 u0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* complement for the trimp switch
XMIP0 trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* 2 units as fingers of the unit
XMU1 u1 vbdac vdd vdd sg13_lv_pmos w=5u l=2.5u ng=2 m=1
XMSP1 trimp trimb1 u1 vdd sg13_lv_pmos w=1u l=0.13u ng=2 m=1
XMSN1 trimn trim1 u1 vdd sg13_lv_pmos w=1u l=0.13u ng=2 m=1
XMIP1 trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* 4 units
XMU2 u2 vbdac vdd vdd sg13_lv_pmos w=10u l=2.5u ng=4 m=1
XMSP2 trimp trimb2 u2 vdd sg13_lv_pmos w=2u l=0.13u ng=4 m=1
XMSN2 trimn trim2 u2 vdd sg13_lv_pmos w=2u l=0.13u ng=4 m=1
XMIP2 trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* 8 units
XMU3 u3 vbdac vdd vdd sg13_lv_pmos w=20u l=2.5u ng=8 m=1
XMSP3 trimp trimb3 u3 vdd sg13_lv_pmos w=4u l=0.13u ng=8 m=1
XMSN3 trimn trim3 u3 vdd sg13_lv_pmos w=4u l=0.13u ng=8 m=1
XMIP3 trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* 16 units
XMU4 u4 vbdac vdd vdd sg13_lv_pmos w=40u l=2.5u ng=16 m=1
XMSP4 trimp trimb4 u4 vdd sg13_lv_pmos w=8u l=0.13u ng=16 m=1
XMSN4 trimn trim4 u4 vdd sg13_lv_pmos w=8u l=0.13u ng=16 m=1
XMIP4 trimb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIN4 trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* fixed unit to trimn, so code 16 is zero trim
XMUF uf vbdac vdd vdd sg13_lv_pmos w=2.5u l=2.5u ng=1 m=1
* always-on switch gives the fixed unit the same drop as the others
XMSF trimn vss uf vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* common part of the DAC (16 units into each side) copied and sunk again from
* both fold nodes, so its gm1-tracking temperature drift does not move out1
XMUQ q vbdac vdd vdd sg13_lv_pmos w=40u l=2.5u ng=16 m=1
XMQd q q vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMQp trimp q vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
XMQn trimn q vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1
.ends trimdac
