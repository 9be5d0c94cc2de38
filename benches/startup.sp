* Bias reference start-up from the zero-current state, VDD ramped from 0 V in 1 us and in 1 ms, into the OTA's MT1 diode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/bias_ref.spice
.include ../build/spice/bias_ref_load.spice
.param vdd=1.2 ramp=1u

xdut vdd 0 iabc bias_ref
vsense iabc load dc 0
xload load 0 bias_ref_load
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* uic skips the operating point, so both runs start with every node at 0 V, the state that a beta
* multiplier can rest in without its start-up device. The step is held to 1 us in the short run and
* to 10 us in the long one. The ramp's ends are breakpoints, and the truncation error control takes
* shorter steps through the short ramp and wherever the loop turns on.
* Each run stops where its current is read, 200 us after the short ramp and 1 ms after the long one,
* and ngspice always ends a run with a point at its stop time.
* Both runs integrate by Gear's method. The trapezoidal rule rings on the extracted wiring's short
* time constants once the step grows past them, and its last point then misses the settled current.
* docs/bias-ref.md, section Integration, compares this deck with the earlier ones in every sample.
.option method=gear
.control
tran 1n 201u 0 1u uic
let iout_1us_ua = i(vsense)[length(time) - 1] * 1e6
print iout_1us_ua

alterparam ramp=1m
reset
tran 100n 2m 0 10u uic
let iout_1ms_ua = i(vsense)[length(time) - 1] * 1e6
print iout_1ms_ua
.endc
.end
