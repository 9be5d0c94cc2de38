* OTA distortion of the output current: 20 mV peak differential sine at 1 kHz, output held at 0.6 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/ota.spice
.param vdd=1.2

xdut vdd 0 inp inn out iabc ota
vdd vdd 0 {vdd}
iabc vdd iabc dc 1u
vcm cm 0 dc 0.6
vinp inp cm dc 0 sin(0 10m 1k 0 0 0)
vinn inn cm dc 0 sin(0 10m 1k 0 0 180)
vout out 0 dc 0.6

* One period settles, four are kept, resampled every 1 us so that the record spans exactly 4 ms.
* The post script (diggmid.checks.thd) takes harmonics 2 to 9 of i(vout) from thd.txt.
.control
tran 1u 5m 1m 1u
linearize i(vout)
set wr_singlescale
wrdata thd.txt i(vout)
.endc
.end
