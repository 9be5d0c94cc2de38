* OTA transconductance over I_ABC from 100 nA to 10 uA, ten points a decade, output held at 0.6 V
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

.control
let points = 21
let gm = vector(points)
let k = 0
while k < points
  let current = 100n * 10^(k / 10)
  alter iabc dc = $&current
  dc vinp -1m 1m 1m
  let gm[k] = (i(vout)[2] - i(vout)[0]) / 2e-3
  destroy all
  let k = k + 1
end

* gm at 10 uA over gm at 100 nA, and 1 when gm rises at every step
let ratio_db = 20 * log10(gm[points - 1] / gm[0])
let monotonic = 1
let k = 1
while k < points
  if gm[k] <= gm[k - 1]
    let monotonic = 0
  end
  let k = k + 1
end
print gm
print ratio_db monotonic
.endc
.end
