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
* The offset is found by Newton steps on the slope at zero input rather than by a fine sweep, because
* the extracted netlist needs gmin stepping at every sweep point and a fine sweep takes a minute a sample.
.control
let slope = 0
let vos = 0
dc vinp -1m 1m 1m
let slope = (i(vout)[2] - i(vout)[0]) / 2e-3
let vos = -i(vout)[1] / slope
destroy all
let step = 0
while step < 3
  alter vinp dc = $&vos
  op
  let vos = vos - i(vout) / slope
  destroy all
  let step = step + 1
end
let vos_mv = vos * 1e3
print vos_mv
.endc
.end
