* test input: a level shift whose GA drives the core's gate pin with no wire between them
.subckt kurib_core OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 DA GA DB GB VA VB VCAS VSS
.ends kurib_core
.subckt kurib_shift VSS ENB ISET DA GA
.ends kurib_shift
.subckt kurib VDD VSS EN IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
xcore OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 da ga db gb va vb vcas VSS kurib_core
xshift_a VSS enb iset_a da ga kurib_shift
xshift_b VSS enb iset_b db gb_shift kurib_shift
xwire_sgb gb_shift gb Rparasitic r=1.8
xwire_ga ga inp_a Rparasitic r=1.8
xbuffer_a VDD VSS ibias_a enb inp_a va va_out kurib_buffer
xwire_va va_out va Rparasitic r=1.8
xbuffer_b VDD VSS ibias_b enb gb vb vb_out kurib_buffer
xwire_vb vb_out vb Rparasitic r=1.8
.ends kurib
