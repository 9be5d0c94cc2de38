* OTA input offset voltage: the differential input that brings the output current to zero at 0.6 V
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

* Run by hand, the typical models give the systematic offset only; signoff draws the mismatch samples.
* The sweep spans about ten sigma of the sized design's offset.
.control
dc vinp -30m 30m 0.25m
meas dc vos when i(vout)=0
let vos_mv = vos * 1e3
print vos_mv
.endc
.end
