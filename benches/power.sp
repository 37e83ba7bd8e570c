Kurib power: supply current beyond the lanes and the host reference
.include cells/kurib.spice
.include benches/host.spice
.include benches/lanes.spice

ven en_source 0 pwl(0 0 20u 0 20.001u {vdd})
ren en_source en 1k

.save i(vsupply) i(vsense_iref)

.control
tran 0.2u 200u 0 1u
let last = length(time) - 1
* The lanes return to their own sources, so only the host's reference current leaves VDD besides the macro's own.
let overhead_ma = 1000 * (-i(vsupply)[last] - i(vsense_iref)[last])
echo "overhead_ma = $&overhead_ma"
.endc
.end
