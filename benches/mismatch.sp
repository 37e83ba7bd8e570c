Kurib mismatch: lane currents at one mismatch sample
.include cells/kurib.spice
.include benches/host.spice
.include benches/lanes.spice

ven en_source 0 {vdd}
ren en_source en 1k

.control
op
let lane = -1e6 * i(vlane0)
echo "lane0_ua = $&lane"
let lane = -1e6 * i(vlane1)
echo "lane1_ua = $&lane"
let lane = -1e6 * i(vlane2)
echo "lane2_ua = $&lane"
let lane = -1e6 * i(vlane3)
echo "lane3_ua = $&lane"
let lane = -1e6 * i(vlane4)
echo "lane4_ua = $&lane"
let lane = -1e6 * i(vlane5)
echo "lane5_ua = $&lane"
let lane = -1e6 * i(vlane6)
echo "lane6_ua = $&lane"
let lane = -1e6 * i(vlane7)
echo "lane7_ua = $&lane"
.endc
.end
