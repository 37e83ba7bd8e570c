* kurib: bias-distribution macro, eight interpolated 100 uA lane sinks
.subckt kurib VDD VSS EN IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 MID

* Floorplan (layout/kurib.py): the core's row runs from x = 0 (reference A) to 900 um (reference B).
* Each end generator, its level shift above its buffer, stands 70 um beyond its reference stack,
* across a channel of risers, and kurib_bias sits below the row. The middle generator stands right
* of the bias, and its wires rise into the core beside reference M at 450 um. Every wire between
* the cells is drawn, and its load comes from the route table (kurib_wires.spice).

* bias
xbias VDD VSS en_bias iref_bias ira irb iba ibb ida idb isa isb vcas enb mid_bias irm ibm idm ism miden midenb
+ kurib_bias

* core
xcore OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 da ga db gb va vb vcas_core VSS dm gm vm kurib_core

* end generator A
* The reference current enters at DA and the shift feed at the shift's own DA pad, so the link from
* the shift to DA carries no current. The buffer senses GA at the core's pin and takes its feedback
* at the string end VA on its own wire, apart from the wire that drives VA.
xshift_a VSS enb_a shift_da_a ga_shift_a isink_a kurib_shift
xbuffer_a vdd_a VSS ibias_a enb_a inp_a inn_a va_out_a kurib_buffer

* end generator B
xshift_b VSS enb_b shift_db_b gb_shift_b isink_b kurib_shift
xbuffer_b vdd_b VSS ibias_b enb_b inp_b inn_b vb_out_b kurib_buffer

* middle generator (three-point mode), beside reference M
* The same shift and buffer as the ends, both disabled by MIDENB. The buffer senses GM and, on its
* own wire, VM (Kelvin); it drives VM through the series switch, which opens with MID low so that
* VM, a node of the running string, sees neither the buffer's output clamp nor its sink.
xshift_m VSS enb_m shift_dm_m gm_shift_m isink_m kurib_shift
xbuffer_m vdd_m VSS ibias_m enb_m inp_m inn_m vm_out_m kurib_buffer
xswitch_m VSS en_m switch_a_m vm_switch_m kurib_switch

* drawn wires
.include kurib_wires.spice

.ends kurib
