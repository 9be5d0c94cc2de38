* OTA supply current with I_ABC included, inputs at 0.6 V and output held at 0.6 V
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

* I_ABC is fed from VDD, so the source's current holds it
.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
