* OTA input common-mode range: where gm stays within 10 % of its value at VCM = 0.6 V, output held at 0.6 V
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

* From 0.6 V the common mode steps by 5 mV down to 0 V and up to 1.2 V. Each edge is the last step
* still inside the band, or the end of the sweep when gm never leaves it.
.control
let reference = 0
let edge = vector(2)
dc vinp -1m 1m 1m
let reference = (i(vout)[2] - i(vout)[0]) / 2e-3
destroy all

let steps = 120
let direction = 0
while direction < 2
  let sign = 2 * direction - 1
  let edge[direction] = 0.6
  let k = 1
  while k <= steps
    let common = 0.6 + sign * k * 5m
    alter vcm dc = $&common
    dc vinp -1m 1m 1m
    let gm = (i(vout)[2] - i(vout)[0]) / 2e-3
    if abs(gm / reference - 1) > 0.1
      break
    end
    let edge[direction] = common
    let k = k + 1
  end
  let direction = direction + 1
end
let low_v = edge[0]
let high_v = edge[1]
print low_v high_v
.endc
.end
