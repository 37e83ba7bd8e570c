Kurib supply ripple: lane current and buffer output per volt of 1 MHz ripple on VDD
.include cells/kurib.spice
.include benches/host.spice
.include benches/lanes.spice

ven en_source 0 {vdd}
ren en_source en 1k

.control
ac lin 1 1meg 1meg
let lane = vector(8)
let lane[0] = 1e6 * abs(i(vlane0))
let lane[1] = 1e6 * abs(i(vlane1))
let lane[2] = 1e6 * abs(i(vlane2))
let lane[3] = 1e6 * abs(i(vlane3))
let lane[4] = 1e6 * abs(i(vlane4))
let lane[5] = 1e6 * abs(i(vlane5))
let lane[6] = 1e6 * abs(i(vlane6))
let lane[7] = 1e6 * abs(i(vlane7))
let worst_ua_per_v = vecmax(lane)
let buffer_a_v_per_v = abs(v(xdut.va))
let buffer_b_v_per_v = abs(v(xdut.vb))
let vcas_v_per_v = abs(v(xdut.vcas_core))
* a follower's own supply gain is what its output adds to its input
let supply_a = abs(v(xdut.va) - v(xdut.inp_a))
let supply_b = abs(v(xdut.vb) - v(xdut.inp_b))
let supplies = vector(2)
let supplies[0] = supply_a
let supplies[1] = supply_b
let buffer_supply_v_per_v = vecmax(supplies)
echo "worst_ua_per_v = $&worst_ua_per_v"
echo "buffer_a_v_per_v = $&buffer_a_v_per_v"
echo "buffer_b_v_per_v = $&buffer_b_v_per_v"
echo "vcas_v_per_v = $&vcas_v_per_v"
echo "buffer_supply_v_per_v = $&buffer_supply_v_per_v"
.endc
.end
