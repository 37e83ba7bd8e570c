Kurib start-up: lane currents after EN rises, settling found by benches/settle.py
.include cells/kurib.spice
.include benches/host.spice
.include benches/lanes.spice

ven en_source 0 pwl(0 0 20u 0 20.001u {vdd})
ren en_source en 1k

.save v(en) i(vlane0) i(vlane1) i(vlane2) i(vlane3) i(vlane4) i(vlane5) i(vlane6) i(vlane7)

.control
* The step limit follows the ladder's 2 us time constant, not the 1 ns EN edge.
tran 0.2u 800u 0 1u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) i(vlane0) i(vlane1) i(vlane2) i(vlane3) i(vlane4) i(vlane5) i(vlane6) i(vlane7)
.endc
.end
