* kurib_bias: reference mirror, cascode biases, enable decode and clamps
.subckt kurib_bias VDD VSS EN IREF IRA IRB IBA IBB VCAS ENB

* enable decode
xinv_enb_p ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xinv_enb_n ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xinv_en_p en_buf ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xinv_en_n en_buf ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* mirror input, low-voltage cascode
* main: tt, L 2 um, gm/ID 12, 0.42 uA/um; WL 480 um2 gives 0.17% copy sigma. 12 um fingers of 5 uA
xmain_in drain_in IREF VDD VDD sg13_lv_pmos w=240u l=2u ng=20
* cascode: tt, L 0.5 um, gm/ID 19, wide for a low Vdsat. The input cascode only has
* VSG(main) - VSD(main) to work with, which leaves it 11 mV above Vdsat at ff_1v32_105.
xcas_in IREF VCP drain_in VDD sg13_lv_pmos w=240u l=0.5u ng=20

* gate filter
* The host's pin capacitance lets IREF lag VDD by about 2.7 mV/V at 1 MHz. The copies take their
* gate through 100 kOhm with 6.7 pF to VDD, so that lag does not reach them. MIM rather than a MOS
* gate is used here because gate leakage through the resistor would offset every copy.
xr_gate_0 IREF gate_1 VSS rhigh w=1u l=33.7u
xr_gate_1 gate_1 PG VSS rhigh w=1u l=33.7u
xc_pg PG VDD cap_cmim w=66.8u l=66.8u

* reference copies, 1:1
xmain_ra drain_ra PG VDD VDD sg13_lv_pmos w=240u l=2u ng=20
xcas_ra IRA VCP drain_ra VDD sg13_lv_pmos w=240u l=0.5u ng=20
xmain_rb drain_rb PG VDD VDD sg13_lv_pmos w=240u l=2u ng=20
xcas_rb IRB VCP drain_rb VDD sg13_lv_pmos w=240u l=0.5u ng=20

* buffer bias copies, 1:10
xmain_ba drain_ba PG VDD VDD sg13_lv_pmos w=24u l=2u ng=2
xcas_ba IBA VCP drain_ba VDD sg13_lv_pmos w=24u l=0.5u ng=2
xmain_bb drain_bb PG VDD VDD sg13_lv_pmos w=24u l=2u ng=2
xcas_bb IBB VCP drain_bb VDD sg13_lv_pmos w=24u l=0.5u ng=2

* PMOS cascode bias feed, 5 uA
* The feed is left uncascoded so that VCP does not depend on itself (a cascoded feed has a zero-current state).
* Its gate is IREF, ahead of the filter. At enable the host pulls IREF down until VCP exists, and
* from PG that took several microseconds while the copies ran at up to 8 times their current.
xmain_pf feed_pf IREF VDD VDD sg13_lv_pmos w=12u l=2u ng=1
* self-cascode diode, tt, L 4 um, gm/ID 6
xsink_ref feed_bot feed_pf VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xsink_ref2 feed_pf feed_pf feed_bot VSS sg13_lv_nmos w=8u l=4u ng=1
* The sink gate is filtered (100 kOhm, about 5 pF) because the feed's own drain carries VDD ripple.
xr_sink_0 feed_pf sink_mid VSS rhigh w=1u l=33.7u
xr_sink_1 sink_mid sink_gate VSS rhigh w=1u l=33.7u
xdecap_sink VSS sink_gate VSS VSS sg13_lv_nmos w=20u l=20u ng=2
* 4x self-cascode sink, 20 uA, so that VCP moves with VDD
xsink_pc sink_bot sink_gate VSS VSS sg13_lv_nmos w=8u l=4u ng=4
xsink_pc2 VCP sink_gate sink_bot VSS sg13_lv_nmos w=32u l=4u ng=4

* PMOS cascode bias, 20 uA
* Main replica at the mirror's density as a diode, beside a triode device on VCP, under a cascode
* replica. The pair sets VSD(main) 33 to 49 mV above Vdsat from ss_1v08_m40 to ff at 105 C.
xpc_diode drain_pc drain_pc VDD VDD sg13_lv_pmos w=48u l=2u ng=4
xpc_triode drain_pc VCP VDD VDD sg13_lv_pmos w=12u l=2u ng=1
xpc_cas VCP VCP drain_pc VDD sg13_lv_pmos w=48u l=0.5u ng=4
xdecap_pc VDD VCP VDD VDD sg13_lv_pmos w=10u l=20u ng=1

* NMOS cascode bias feed, 25 uA
xmain_nf drain_nf PG VDD VDD sg13_lv_pmos w=60u l=2u ng=5
xcas_nf VCAS VCP drain_nf VDD sg13_lv_pmos w=60u l=0.5u ng=5

* NMOS cascode bias, 25 uA
* cascode replica: one finger of the core cascode (W 10 um, L 0.5 um), tt, gm/ID 16
xnc_cas VCAS VCAS drain_nc VSS sg13_lv_nmos w=10u l=0.5u ng=1
* A main-length diode beside a main-length triode device on VCAS. The diode's current rises with
* temperature and the triode's falls, so the drain stays at 0.29 to 0.31 V over the corners. That
* splits the core's main and reference-cascode saturation margins about evenly at tt and ff.
xnc_diode drain_nc drain_nc VSS VSS sg13_lv_nmos w=10u l=4u ng=1
xnc_triode drain_nc VCAS VSS VSS sg13_lv_nmos w=2.2u l=4u ng=1
xdecap_nc VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* disable clamps
* IREF's clamp carries the host's 100 uA while disabled.
xclamp_iref IREF en_buf VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1
xclamp_pg PG en_buf VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xclamp_pc VCP en_buf VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xclamp_vcas VCAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* Short stacked pairs hold the leakage into GA and GB near 0.2 nA at ff_1v32_105. Long channels
* leak more in this kit (Vth near 0.1 V there), and a single 1 um device leaks over 1 nA.
xclamp_ra IRA ENB clamp_ra VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_ra_low clamp_ra ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_rb IRB ENB clamp_rb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_rb_low clamp_rb ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends kurib_bias
