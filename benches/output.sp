Kurib output characteristic: lane currents with the outputs swept from 0.2 V up to VDD
.include cells/kurib.spice
.include benches/host.spice

ven en_source 0 {vdd}
ren en_source en 1k

* every lane through its own sense source from one swept output node
voutput output 0 0.6
vlane0 out0 output 0
vlane1 out1 output 0
vlane2 out2 output 0
vlane3 out3 output 0
vlane4 out4 output 0
vlane5 out5 output 0
vlane6 out6 output 0
vlane7 out7 output 0

.dc voutput 0.2 {vdd} 0.01

.control
run
set wr_singlescale
set wr_vecnames
wrdata output.txt i(vlane0) i(vlane1) i(vlane2) i(vlane3) i(vlane4) i(vlane5) i(vlane6) i(vlane7)
.endc
.end
