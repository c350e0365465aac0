* Gain-2 bench drive

* Supply, bias current and reference
.param code=16 vcm_source=0.9 vid=0
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 0.6

* Source, 50 ohm per side
vsigp srcp 0 {vcm_source + vid/2}
vsign srcn 0 {vcm_source - vid/2}
rsigp srcp sigp 50
rsign srcn sign 50

* Trim pins, offset binary, each through 1 kohm to vdd or 0
vtrim4 drv4 0 {vdd*floor(code/16)}
vtrim3 drv3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 drv2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 drv1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 drv0 0 {vdd*(code-2*floor(code/2))}
rtrim4 drv4 trim4 1k
rtrim3 drv3 trim3 1k
rtrim2 drv2 trim2 1k
rtrim1 drv1 trim1 1k
rtrim0 drv0 trim0 1k

* Amplifier in the gain-2 network
xdut vdd 0 sump sumn outp outn vref ibias trim4 trim3 trim2 trim1 trim0 lory_split
xnet sigp sign sump sumn outp outn 0 gain2_network
