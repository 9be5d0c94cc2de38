* OTA transconductance at I_ABC = 1 uA, VCM 0.6 V, output held at 0.6 V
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

* gm from the output current at +-1 mV differential, which leaves the cubic term under 1e-3
.control
dc vinp -1m 1m 1m
let gm_us = (i(vout)[2] - i(vout)[0]) / 2e-3 * 1e6
print gm_us
.endc
.end
