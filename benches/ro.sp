* OTA output resistance at 0.6 V, I_ABC = 1 uA, inputs at 0.6 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/ota.spice
.param vdd=1.2

xdut vdd 0 inp inn out iabc ota
vdd vdd 0 {vdd}
iabc vdd iabc dc 1u
vcm cm 0 dc 0.6
vinp inp cm dc 0
vinn inn cm dc 0
vout out 0 dc 0.6

* the output current falls as the output rises, so ro is minus the slope's inverse
.control
dc vout 0.59 0.61 0.01
let ro_mohm = -20e-3 / (i(vout)[2] - i(vout)[0]) / 1e6
print ro_mohm
.endc
.end
