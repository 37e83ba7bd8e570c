Kurib function: lane currents, IREF pin and disabled current, EN low then high
.include cells/kurib.spice

.include benches/host.spice
.include benches/lanes.spice

* EN low for 20 us, then high through 1 kOhm with a 1 ns edge. The run's first point is the
* EN-low operating point and its last the settled circuit.
ven en_source 0 pwl(0 0 20u 0 20.001u {vdd})
ren en_source en 1k

.save i(vlane0) i(vlane1) i(vlane2) i(vlane3) i(vlane4) i(vlane5) i(vlane6) i(vlane7) i(vsupply)
.save i(vsense_iref) v(iref) v(vdd) v(xdut.ga) v(xdut.inp_a) v(xdut.gb) v(xdut.inp_b) v(xdut.gm) v(xdut.inp_m)

.control
tran 0.2u 1000u 0 1u
let last = length(time) - 1

* lanes, settled and disabled
let lane = vector(8)
let off = vector(8)
let lane[0] = -1e6 * i(vlane0)[last]
let off[0] = 1e6 * abs(i(vlane0)[0])
let lane[1] = -1e6 * i(vlane1)[last]
let off[1] = 1e6 * abs(i(vlane1)[0])
let lane[2] = -1e6 * i(vlane2)[last]
let off[2] = 1e6 * abs(i(vlane2)[0])
let lane[3] = -1e6 * i(vlane3)[last]
let off[3] = 1e6 * abs(i(vlane3)[0])
let lane[4] = -1e6 * i(vlane4)[last]
let off[4] = 1e6 * abs(i(vlane4)[0])
let lane[5] = -1e6 * i(vlane5)[last]
let off[5] = 1e6 * abs(i(vlane5)[0])
let lane[6] = -1e6 * i(vlane6)[last]
let off[6] = 1e6 * abs(i(vlane6)[0])
let lane[7] = -1e6 * i(vlane7)[last]
let off[7] = 1e6 * abs(i(vlane7)[0])
let lane_error_pct = vecmax(abs(lane - 100))
let disabled_lane_ua = vecmax(off)

let ga_v = v(xdut.ga)[last]

* host pin and buffer sensing
let iref_pin_ua = 1e6 * i(vsense_iref)[last]
let iref_headroom_v = v(vdd)[last] - v(iref)[last]
* buffer M's pair too: with MID low its input sits with GM at VSS
let sense = vector(3)
let sense[0] = abs(v(xdut.inp_a)[last] - v(xdut.ga)[last])
let sense[1] = abs(v(xdut.inp_b)[last] - v(xdut.gb)[last])
let sense[2] = abs(v(xdut.inp_m)[last] - v(xdut.gm)[last])
let sense_error_uv = 1e6 * vecmax(sense)

let value = lane[0]
echo "lane0_ua = $&value"
let value = lane[1]
echo "lane1_ua = $&value"
let value = lane[2]
echo "lane2_ua = $&value"
let value = lane[3]
echo "lane3_ua = $&value"
let value = lane[4]
echo "lane4_ua = $&value"
let value = lane[5]
echo "lane5_ua = $&value"
let value = lane[6]
echo "lane6_ua = $&value"
let value = lane[7]
echo "lane7_ua = $&value"
echo "lane_error_pct = $&lane_error_pct"
echo "disabled_lane_ua = $&disabled_lane_ua"
echo "iref_pin_ua = $&iref_pin_ua"
echo "iref_headroom_v = $&iref_headroom_v"
echo "ga_v = $&ga_v"
echo "sense_error_uv = $&sense_error_uv"
.endc
.end
