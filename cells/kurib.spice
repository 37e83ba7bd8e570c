* kurib: bias-distribution macro, eight interpolated 100 uA lane sinks
.subckt kurib VDD VSS EN IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

* Floorplan: the core's row runs from x = 0 (reference A) to 900 um (reference B), kurib_bias sits
* 50 um below the middle of the row, and each buffer and each level shift stands 20 um beside its
* own reference stack.
* The bias reaches either end of the row over about 500 um. Wire loads are estimates for 1 um
* Metal2 (88 mOhm/sq, 0.15 fF/um) until the top level is drawn, written as the kit's Rparasitic
* with half the wire's cparasitic at each end.

* bias
xbias VDD VSS EN IREF ira irb iba ibb ida idb isa isb vcas enb kurib_bias

* core
xcore OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 da ga db gb va vb vcas_core VSS kurib_core

* reference A, 500 um from the bias
xwire_ira ira da Rparasitic r=44
xwire_ira_c ira VSS cparasitic c=37.5f
xwire_ira_d da VSS cparasitic c=37.5f

* level shift A, 500 um from the bias
* The reference current enters at the drain pin and the buffer senses the gate pin, so the
* drop along the current-carrying wires never reaches the buffer input. The shift reaches the
* gate pin through one wire, which carries no direct current.
xwire_ida ida da Rparasitic r=44
xwire_ida_c ida VSS cparasitic c=37.5f
xwire_ida_d da VSS cparasitic c=37.5f
xwire_isa isa sink_a Rparasitic r=44
xwire_isa_c isa VSS cparasitic c=37.5f
xwire_isa_d sink_a VSS cparasitic c=37.5f
xshift_a VSS enb_a da ga_shift sink_a kurib_shift
xwire_sga ga_shift ga Rparasitic r=1.8
xwire_sga_c ga_shift VSS cparasitic c=1.5f
xwire_sga_d ga VSS cparasitic c=1.5f

* buffer A, 20 um from the core
xwire_ga ga inp_a Rparasitic r=1.8
xwire_ga_c inp_a VSS cparasitic c=3f
xwire_iba iba ibias_a Rparasitic r=44
xwire_iba_c iba VSS cparasitic c=37.5f
xwire_iba_d ibias_a VSS cparasitic c=37.5f
xwire_enba enb enb_a Rparasitic r=44
xwire_enba_c enb VSS cparasitic c=37.5f
xwire_enba_d enb_a VSS cparasitic c=37.5f
xbuffer_a VDD VSS ibias_a enb_a inp_a va va_out kurib_buffer
xwire_va va_out va Rparasitic r=1.8
xwire_va_c va VSS cparasitic c=3f

* reference B, 500 um from the bias
xwire_irb irb db Rparasitic r=44
xwire_irb_c irb VSS cparasitic c=37.5f
xwire_irb_d db VSS cparasitic c=37.5f

* level shift B
xwire_idb idb db Rparasitic r=44
xwire_idb_c idb VSS cparasitic c=37.5f
xwire_idb_d db VSS cparasitic c=37.5f
xwire_isb isb sink_b Rparasitic r=44
xwire_isb_c isb VSS cparasitic c=37.5f
xwire_isb_d sink_b VSS cparasitic c=37.5f
xshift_b VSS enb_b db gb_shift sink_b kurib_shift
xwire_sgb gb_shift gb Rparasitic r=1.8
xwire_sgb_c gb_shift VSS cparasitic c=1.5f
xwire_sgb_d gb VSS cparasitic c=1.5f

* buffer B
xwire_gb gb inp_b Rparasitic r=1.8
xwire_gb_c inp_b VSS cparasitic c=3f
xwire_ibb ibb ibias_b Rparasitic r=44
xwire_ibb_c ibb VSS cparasitic c=37.5f
xwire_ibb_d ibias_b VSS cparasitic c=37.5f
xwire_enbb enb enb_b Rparasitic r=44
xwire_enbb_c enb_b VSS cparasitic c=37.5f
xbuffer_b VDD VSS ibias_b enb_b inp_b vb vb_out kurib_buffer
xwire_vb vb_out vb Rparasitic r=1.8
xwire_vb_c vb VSS cparasitic c=3f

* cascode gate line to the core's VCAS pin at reference A; the core carries it along the row
xwire_vcas vcas vcas_core Rparasitic r=44
xwire_vcas_c vcas VSS cparasitic c=37.5f
xwire_vcas_d vcas_core VSS cparasitic c=37.5f

.ends kurib
