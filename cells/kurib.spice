* kurib: bias-distribution macro, eight interpolated 100 uA lane sinks
.subckt kurib VDD VSS EN IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

* Floorplan: the core's row runs from x = 0 (reference A) to 900 um (reference B), kurib_bias sits
* 50 um below the middle of the row, and each buffer stands 20 um beside its own reference stack.
* The bias reaches either end of the row over about 500 um. Wire loads are estimates for 1 um
* Metal2 (88 mOhm/sq, 0.15 fF/um) until the top level is drawn, written as the kit's Rparasitic
* with half the wire's cparasitic at each end.

* bias
xbias VDD VSS EN IREF ira irb iba ibb vcas enb kurib_bias

* core
xcore OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 da ga db gb va vb vcas_core VSS kurib_core

* reference A, 500 um from the bias
xwire_ira ira da Rparasitic r=44
xwire_ira_c ira VSS cparasitic c=37.5f
xwire_ira_d da VSS cparasitic c=37.5f

* The reference current enters at the drain pin and the buffer senses the gate pin, so the
* drop along the current-carrying wire never reaches the buffer input.
xtie_a da ga Rparasitic r=1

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
xtie_b db gb Rparasitic r=1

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
