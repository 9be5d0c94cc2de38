* OTA supply rejection at 1 kHz: output current per volt of input over output current per volt on VDD
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/ota.spice
.param vdd=1.2

xdut vdd 0 inp inn out iabc ota
vdd vdd 0 dc {vdd} ac 0
iabc vdd iabc dc 1u
vcm cm 0 dc 0.6
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
vout out 0 dc 0.6

* The input is driven balanced, so the differential gain holds no common-mode part.
* Both gains are kept in the constants plot, which outlives each analysis. The sweep has one point,
* which ngspice assigns whole but will not index.
.control
let gain = vector(2)
ac lin 1 1k 1k
let gain[0] = mag(i(vout))
alter vinp acmag = 0
alter vinn acmag = 0
alter vdd ac = 1
ac lin 1 1k 1k
let gain[1] = mag(i(vout))
let psrr_db = 20 * log10(gain[0] / gain[1])
print psrr_db
.endc
.end
