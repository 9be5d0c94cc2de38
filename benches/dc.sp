* Bias reference output current at VDD = 1.2 V, from the operating point, into the OTA's MT1 diode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/bias_ref.spice
.include ../build/spice/bias_ref_load.spice
.param vdd=1.2

xdut vdd 0 iabc bias_ref
vsense iabc load dc 0
xload load 0 bias_ref_load
vdd vdd 0 {vdd}

.control
op
let iout_ua = i(vsense) * 1e6
print iout_ua
.endc
.end
