* kurib: bias-distribution macro, eight interpolated 100 uA lane sinks
.subckt kurib VDD VSS EN IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

* Floorplan: kurib_bias below the middle of the row (x = 450 um), each buffer beside its own
* reference stack. Wire loads are estimates for 1 um Metal2 (88 mOhm/sq, 0.15 fF/um) until
* the top level is drawn, written as a pi of cparasitic around one resistor. The resistors are
* plain R with the TC1 of the kit's Rparasitic (its scale res_rpara is 1 at every corner) because
* the sign-off netlist reader does not take Rparasitic as a kit device.

* bias
xbias VDD VSS EN IREF ira irb iba ibb vcas enb kurib_bias

* core
xcore OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 da ga db gb va vb vcas_core VSS kurib_core

* reference A, 100 um from the bias
rwire_ira ira da 8.8 tc1=3.53e-3
xwire_ira_c ira VSS cparasitic c=7.5f
xwire_ira_d da VSS cparasitic c=7.5f

* The reference current enters at the drain pin and the buffer senses the gate pin, so the
* drop along the current-carrying wire never reaches the buffer input.
rtie_a da ga 1 tc1=3.53e-3

* buffer A, 20 um from the core
rwire_ga ga inp_a 1.8 tc1=3.53e-3
xwire_ga_c inp_a VSS cparasitic c=3f
rwire_iba iba ibias_a 40 tc1=3.53e-3
xwire_iba_c iba VSS cparasitic c=34f
xwire_iba_d ibias_a VSS cparasitic c=34f
rwire_enba enb enb_a 40 tc1=3.53e-3
xwire_enba_c enb VSS cparasitic c=34f
xwire_enba_d enb_a VSS cparasitic c=34f
xbuffer_a VDD VSS ibias_a enb_a inp_a va va_out kurib_buffer
rwire_va va_out va 1.8 tc1=3.53e-3
xwire_va_c va VSS cparasitic c=3f

* reference B, 450 um from the bias
rwire_irb irb db 40 tc1=3.53e-3
xwire_irb_c irb VSS cparasitic c=34f
xwire_irb_d db VSS cparasitic c=34f
rtie_b db gb 1 tc1=3.53e-3

* buffer B
rwire_gb gb inp_b 1.8 tc1=3.53e-3
xwire_gb_c inp_b VSS cparasitic c=3f
rwire_ibb ibb ibias_b 40 tc1=3.53e-3
xwire_ibb_c ibb VSS cparasitic c=34f
xwire_ibb_d ibias_b VSS cparasitic c=34f
rwire_enbb enb enb_b 40 tc1=3.53e-3
xwire_enbb_c enb_b VSS cparasitic c=34f
xbuffer_b VDD VSS ibias_b enb_b inp_b vb vb_out kurib_buffer
rwire_vb vb_out vb 1.8 tc1=3.53e-3
xwire_vb_c vb VSS cparasitic c=3f

* cascode gate line along the whole row
rwire_vcas vcas vcas_core 79 tc1=3.53e-3
xwire_vcas_c vcas VSS cparasitic c=68f
xwire_vcas_d vcas_core VSS cparasitic c=68f

.ends kurib
