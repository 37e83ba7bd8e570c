Kurib pins: IREF voltage, supply current and EN transfer, read by benches/pins.py
.include cells/kurib.spice
.include benches/host.spice

* EN low for 20 us, then high through 1 kOhm with a 1 ns edge
ven_step en_step 0 pwl(0 0 20u 0 20.001u {vdd})
ven en_source en_step 0
ren en_source en 1k

* every lane through its own sense source from one output node
voutput output 0 0.6
vlane0 out0 output 0
vlane1 out1 output 0
vlane2 out2 output 0
vlane3 out3 output 0
vlane4 out4 output 0
vlane5 out5 output 0
vlane6 out6 output 0
vlane7 out7 output 0

.control
save v(en) v(iref) v(xdut.enb) i(ven) i(vsupply) i(vsense_iref) i(vlane0) i(vlane1) i(vlane2) i(vlane3) i(vlane4) i(vlane5) i(vlane6) i(vlane7)
set wr_singlescale
set wr_vecnames

let supply_v = @vsupply[dc]

* The first point is the EN-low operating point and the last the settled circuit.
tran 0.2u 420u 0 1u
let last = length(time) - 1
let iref_v = v(iref)[last]
let iref_disabled_v = v(iref)[0]
let supply_ua = -1e6 * i(vsupply)[last]
let supply_disabled_ua = -1e6 * i(vsupply)[0]
let host_ua = 1e6 * i(vsense_iref)[last]
let host_disabled_ua = 1e6 * i(vsense_iref)[0]
echo "iref_v = $&iref_v"
echo "iref_disabled_v = $&iref_disabled_v"
echo "supply_ua = $&supply_ua"
echo "supply_disabled_ua = $&supply_disabled_ua"
echo "host_ua = $&host_ua"
echo "host_disabled_ua = $&host_disabled_ua"
let own_ua = supply_ua - host_ua
let own_disabled_ua = supply_disabled_ua - host_disabled_ua
echo "own_ua = $&own_ua"
echo "own_disabled_ua = $&own_disabled_ua"

let en_low_pa = 1e12 * abs(i(ven)[0])
let en_high_pa = 1e12 * abs(i(ven)[last])
echo "en_low_pa = $&en_low_pa"
echo "en_high_pa = $&en_high_pa"

* EN transfer to the first inverter's output, from a 1 ms ramp. A DC sweep of EN fails to
* converge near the switching point at ss_1v08_m40, and ngspice's transient fallback then
* leaves EN off its swept value.
alter @ven_step[pwl] = [ 0 0 1m $&supply_v ]
tran 1u 1m 0 1u
wrdata pins_enable.txt v(en) v(xdut.enb)

.endc
.end
