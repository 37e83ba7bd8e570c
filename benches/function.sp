Kurib function: lane currents, reference headroom and disabled current, EN low then high
.include cells/kurib.spice

.include benches/host.spice
.include benches/lanes.spice

* EN low for 20 us, then high through 1 kOhm with a 1 ns edge
ven en_source 0 pwl(0 0 20u 0 20.001u {vdd})
ren en_source en 1k

.save i(vlane0) i(vlane1) i(vlane2) i(vlane3) i(vlane4) i(vlane5) i(vlane6) i(vlane7) i(vsupply)
.save i(vsense_iref) v(iref) v(xdut.da) v(xdut.ga) v(xdut.inp_a) v(xdut.gb) v(xdut.inp_b) v(xdut.xcore.mid_ra) v(xdut.db) v(xdut.xcore.mid_rb)
.save @n.xdut.xcore.xcas_ra.nsg13_lv_nmos[vdss] @n.xdut.xcore.xcas_rb.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmain_ra.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmain_rb.nsg13_lv_nmos[vdss]

.control
tran 0.2u 1000u 0 1u
let headroom_a = v(xdut.da) - v(xdut.xcore.mid_ra) - @n.xdut.xcore.xcas_ra.nsg13_lv_nmos[vdss]
let headroom_b = v(xdut.db) - v(xdut.xcore.mid_rb) - @n.xdut.xcore.xcas_rb.nsg13_lv_nmos[vdss]
let headroom_main = v(xdut.xcore.mid_ra) - @n.xdut.xcore.xmain_ra.nsg13_lv_nmos[vdss]
meas tran cascode_a find headroom_a at=999u
meas tran cascode_b find headroom_b at=999u
meas tran main_a find headroom_main at=999u
meas tran lane0 avg i(vlane0) from=980u to=1000u
meas tran lane1 avg i(vlane1) from=980u to=1000u
meas tran lane2 avg i(vlane2) from=980u to=1000u
meas tran lane3 avg i(vlane3) from=980u to=1000u
meas tran lane4 avg i(vlane4) from=980u to=1000u
meas tran lane5 avg i(vlane5) from=980u to=1000u
meas tran lane6 avg i(vlane6) from=980u to=1000u
meas tran lane7 avg i(vlane7) from=980u to=1000u
meas tran off0 find i(vlane0) at=19u
meas tran off1 find i(vlane1) at=19u
meas tran off2 find i(vlane2) at=19u
meas tran off3 find i(vlane3) at=19u
meas tran off4 find i(vlane4) at=19u
meas tran off5 find i(vlane5) at=19u
meas tran off6 find i(vlane6) at=19u
meas tran off7 find i(vlane7) at=19u
meas tran ga_v find v(xdut.ga) at=999u
let sense_a = abs(v(xdut.inp_a) - v(xdut.ga))
let sense_b = abs(v(xdut.inp_b) - v(xdut.gb))
meas tran sense_a_v find sense_a at=999u
meas tran sense_b_v find sense_b at=999u
meas tran iref_pin find i(vsense_iref) at=999u
let lane = vector(8)
let off = vector(8)
let lane[0] = -1e6 * lane0
let off[0] = 1e6 * abs(off0)
let lane[1] = -1e6 * lane1
let off[1] = 1e6 * abs(off1)
let lane[2] = -1e6 * lane2
let off[2] = 1e6 * abs(off2)
let lane[3] = -1e6 * lane3
let off[3] = 1e6 * abs(off3)
let lane[4] = -1e6 * lane4
let off[4] = 1e6 * abs(off4)
let lane[5] = -1e6 * lane5
let off[5] = 1e6 * abs(off5)
let lane[6] = -1e6 * lane6
let off[6] = 1e6 * abs(off6)
let lane[7] = -1e6 * lane7
let off[7] = 1e6 * abs(off7)
let lane_error_pct = vecmax(abs(lane - 100))
let disabled_lane_ua = vecmax(off)
let iref_pin_ua = 1e6 * iref_pin
let margins = vector(2)
let margins[0] = cascode_a
let margins[1] = cascode_b
let ref_cascode_margin_mv = 1000 * vecmin(margins)
let main_margin_mv = 1000 * main_a
let senses = vector(2)
let senses[0] = sense_a_v
let senses[1] = sense_b_v
let sense_error_uv = 1e6 * vecmax(senses)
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
echo "ref_cascode_margin_mv = $&ref_cascode_margin_mv"
echo "main_margin_mv = $&main_margin_mv"
echo "ga_v = $&ga_v"
echo "sense_error_uv = $&sense_error_uv"
.endc
.end
