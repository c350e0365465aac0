* Trim pins, offset binary, each through 1 kohm to vdd or 0
.param code=16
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
