* OTA input-referred noise density at 10 kHz, I_ABC = 1 uA, VCM 0.6 V, output current sensed into 0.6 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/ota.spice
.param vdd=1.2

xdut vdd 0 inp inn out iabc ota
vdd vdd 0 {vdd}
iabc vdd iabc dc 1u
vcm cm 0 dc 0.6
vinp inp cm dc 0 ac 1
vinn inn cm dc 0
vout out 0 dc 0.6
hsense sense 0 vout 1

* ngspice gives the spectrum in V/rtHz, referred to the input source; its first point is 10 kHz
.control
noise v(sense) vinp dec 1 10k 100k
setplot previous
let vn_10k_nv = inoise_spectrum[0] * 1e9
print vn_10k_nv
.endc
.end
