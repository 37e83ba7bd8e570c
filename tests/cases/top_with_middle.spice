* test input: a top level with the two end generators and the middle one, its buffer driving VM through a switch
.subckt kurib_core OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 DA GA DB GB VA VB VCAS VSS DM GM VM
.ends kurib_core
.subckt kurib_shift VSS ENB DA GA ISINK
.ends kurib_shift
.subckt kurib_switch VSS EN A B
.ends kurib_switch
.subckt kurib VDD VSS EN IREF OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 MID
xcore OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 da ga db gb va vb vcas VSS dm gm vm kurib_core
xshift_a VSS enb da ga_shift isink_a kurib_shift
xwire_sga ga_shift ga Rparasitic r=1.8
xshift_b VSS enb db gb_shift isink_b kurib_shift
xwire_sgb gb_shift gb Rparasitic r=1.8
xshift_m VSS midenb dm gm_shift isink_m kurib_shift
xwire_sgm gm_shift gm Rparasitic r=1.8
xwire_ga ga inp_a Rparasitic r=1.8
xbuffer_a VDD VSS ibias_a enb inp_a va va_out kurib_buffer
xwire_va va_out va Rparasitic r=1.8
xwire_gb gb inp_b Rparasitic r=1.8
xbuffer_b VDD VSS ibias_b enb inp_b vb vb_out kurib_buffer
xwire_vb vb_out vb Rparasitic r=1.8
xwire_gm gm inp_m Rparasitic r=1.8
xbuffer_m VDD VSS ibias_m midenb inp_m inn_m vm_out kurib_buffer
xwire_inn_m inn_m vm Rparasitic r=1.8
xswitch_m VSS miden vm_out vm_switch kurib_switch
xwire_out_m vm_switch vm Rparasitic r=1.8
xwire_out_m_c vm VSS cparasitic c=1f
.ends kurib
