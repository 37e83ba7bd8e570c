* kurib_bias: reference mirror, cascode biases, enable decode and clamps
.subckt kurib_bias VDD VSS EN IREF IRA IRB IBA IBB IDA IDB ISA ISB VCAS ENB MID IRM IBM IDM ISM MIDEN MIDENB

* enable decode
xinv_enb_p ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xinv_enb_n ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xinv_en_p en_buf ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xinv_en_n en_buf ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* mode decode, static: MIDEN = MID and EN. MID is ignored while EN is low.
* The NAND's series NMOS are 2 um each, so that the pair pulls down like the decode's 1 um NMOS.
xnand_mid_p MIDENB MID VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xnand_en_p MIDENB en_buf VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xnand_mid_n MIDENB MID nand_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1
xnand_en_n nand_mid en_buf VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xinv_mid_p MIDEN MIDENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xinv_mid_n MIDEN MIDENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* mirror input, low-voltage cascode
* The input cascode only has VSG(main) - VSD(main) to work with, so the main runs at a fairly high
* density (10 um fingers of 5 uA) and the cascodes at a low one (12 um fingers of 2.5 uA). At
* ff_1v32_105 that leaves the input cascode and the main each about 30 mV above vdss. A lower main
* density lowers VSG faster than vdss, and a higher one costs the copies feeding DA and DB their
* headroom at 1.08 V and 105 C.
* main: tt, L 2 um, gm/ID 11; WL 400 um2 gives 0.17% copy sigma
xmain_in drain_in IREF VDD VDD sg13_lv_pmos w=200u l=2u ng=20
* cascode: tt, L 0.5 um, gm/ID 22
xcas_in IREF VCP drain_in VDD sg13_lv_pmos w=480u l=0.5u ng=40

* gate filter
* The host's pin capacitance lets IREF lag VDD by about 2.7 mV/V at 1 MHz. The copies take their
* gate through 100 kOhm with 6.7 pF to VDD, so that lag does not reach them. MIM rather than a MOS
* gate is used here because gate leakage through the resistor would offset every copy.
xr_gate_0 IREF gate_1 VSS rhigh w=1u l=33.7u
xr_gate_1 gate_1 PG VSS rhigh w=1u l=33.7u
xc_pg PG VDD cap_cmim w=66.8u l=66.8u

* reference copies, 1:1
xmain_ra drain_ra PG VDD VDD sg13_lv_pmos w=200u l=2u ng=20
xcas_ra IRA VCP drain_ra VDD sg13_lv_pmos w=480u l=0.5u ng=40
xmain_rb drain_rb PG VDD VDD sg13_lv_pmos w=200u l=2u ng=20
xcas_rb IRB VCP drain_rb VDD sg13_lv_pmos w=480u l=0.5u ng=40

* buffer bias copies, 1:10
xmain_ba drain_ba PG VDD VDD sg13_lv_pmos w=20u l=2u ng=2
xcas_ba IBA VCP drain_ba VDD sg13_lv_pmos w=48u l=0.5u ng=4
xmain_bb drain_bb PG VDD VDD sg13_lv_pmos w=20u l=2u ng=2
xcas_bb IBB VCP drain_bb VDD sg13_lv_pmos w=48u l=0.5u ng=4

* middle generator copies (three-point mode), the same devices as the A and B copies in the same
* rows: IRM 1:1, IBM 1:10, IDM and ISM 1:20. With MIDEN high their mains take PG through a pass
* device (PGM) and their cascodes VCP through a transmission gate (VCPM). The gates draw no DC
* current to speak of, so each copy sees the bias of the A and B copies.
* With MIDEN low both gates are pulled to VDD. Left on PG with their drains at VDD, the off mains
* would draw about twice their running gate current through the 100 kOhm filter (2.3 nA for the
* 1:1 main at ff_1v32_105) and pull every copy 0.17% low there.
xmain_rm drain_rm PGM VDD VDD sg13_lv_pmos w=200u l=2u ng=20
xcas_rm IRM VCPM drain_rm VDD sg13_lv_pmos w=480u l=0.5u ng=40
xmain_bm drain_bm PGM VDD VDD sg13_lv_pmos w=20u l=2u ng=2
xcas_bm IBM VCPM drain_bm VDD sg13_lv_pmos w=48u l=0.5u ng=4
xmain_dm drain_dm PGM VDD VDD sg13_lv_pmos w=10u l=2u ng=1
xcas_dm IDM VCPM drain_dm VDD sg13_lv_pmos w=24u l=0.5u ng=2
xmain_sm drain_sm PGM VDD VDD sg13_lv_pmos w=10u l=2u ng=1
xcas_sm ISM VCPM drain_sm VDD sg13_lv_pmos w=24u l=0.5u ng=2

* VCPM switch: pass gate from VCP, and a pull-up that holds the middle cascodes off. L 0.5 um on
* the pull-up keeps its off leakage into VCPM small while the mode runs.
xcpm_pass_n VCP MIDEN VCPM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xcpm_pass_p VCP MIDENB VCPM VDD sg13_lv_pmos w=2u l=0.13u ng=1
xcpm_off VCPM MIDEN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* PGM switch: NMOS only, because any PMOS across it would leak from VDD into PG with the mode off
* (a 1 um, 0.5 um one 0.7 nA at ff_1v32_105). Off, the NMOS has its gate 0.9 V below both ends and
* leaks a few pA. On, it has only VDD - PG (0.41 V at ff_1v32_105) above its source, so it is wide:
* the middle mains' gate current then drops 0.01% of copy across it. The pull-up is long and narrow
* for the same leakage reason, and only has to charge the middle mains' gates.
xpgm_pass PG MIDEN PGM VSS sg13_lv_nmos w=8u l=0.13u ng=2
xpgm_off PGM MIDEN VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1

* level shift currents, 1:20
* One copy is given back at the reference drain (IDA, IDB) and one feeds the shift's sink
* mirror (ISA, ISB), so the stack still carries IRA. Both copies are single fingers of the same
* size and see the same cascode, so they differ by their mismatch only.
xmain_da drain_da PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1
xcas_da IDA VCP drain_da VDD sg13_lv_pmos w=24u l=0.5u ng=2
xmain_sa drain_sa PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1
xcas_sa ISA VCP drain_sa VDD sg13_lv_pmos w=24u l=0.5u ng=2
xmain_db drain_db PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1
xcas_db IDB VCP drain_db VDD sg13_lv_pmos w=24u l=0.5u ng=2
xmain_sb drain_sb PG VDD VDD sg13_lv_pmos w=10u l=2u ng=1
xcas_sb ISB VCP drain_sb VDD sg13_lv_pmos w=24u l=0.5u ng=2

* PMOS cascode bias feed, 5 uA
* The feed is left uncascoded so that VCP does not depend on itself (a cascoded feed has a zero-current state).
* Its gate is IREF, ahead of the filter. At enable the host pulls IREF down until VCP exists, and
* from PG that took several microseconds while the copies ran at up to 8 times their current.
xmain_pf feed_pf IREF VDD VDD sg13_lv_pmos w=10u l=2u ng=1
* self-cascode diode, tt, L 4 um, gm/ID 6; lower half in triode
xsink_ref feed_bot feed_pf VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xsink_ref2 feed_pf feed_pf feed_bot VSS sg13_lv_nmos w=8u l=4u ng=1
* The sink gate is filtered (100 kOhm, about 5 pF) because the feed's own drain carries VDD ripple.
xr_sink_0 feed_pf sink_mid VSS rhigh w=1u l=33.7u
xr_sink_1 sink_mid sink_gate VSS rhigh w=1u l=33.7u
xdecap_sink VSS sink_gate VSS VSS sg13_lv_nmos w=20u l=20u ng=2
* 4x self-cascode sink, 20 uA, so that VCP moves with VDD; lower half in triode
xsink_pc sink_bot sink_gate VSS VSS sg13_lv_nmos w=8u l=4u ng=4
xsink_pc2 VCP sink_gate sink_bot VSS sg13_lv_nmos w=32u l=4u ng=4

* PMOS cascode bias, 20 uA
* A cascode-length diode at 12 times the copies' cascode density stands on a main-length device
* held in triode by VCP. The copies' mains then sit at the triode device's VSD plus the diode's
* extra VSG, and both grow with the mains' vdss: 33 to 36 mV above vdss over the corners and the
* hot crossings in a scan of the mirror alone at 21 uA. The margin moves about 6 mV per uA here,
* and the triode device keeps the mirror's 10 um fingers because the model's per-finger width
* moves it by as much again.
* diode: W/L 16 against the copies' 202 at 21 uA
xpc_diode VCP VCP drain_pc VDD sg13_lv_pmos w=8u l=0.5u ng=1
* triode
xpc_triode drain_pc VCP VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xdecap_pc VDD VCP VDD VDD sg13_lv_pmos w=10u l=20u ng=1

* NMOS cascode bias feed, 10 uA
xmain_nf drain_nf PG VDD VDD sg13_lv_pmos w=20u l=2u ng=2
xcas_nf VCAS VCP drain_nf VDD sg13_lv_pmos w=48u l=0.5u ng=4

* NMOS cascode bias, 10 uA
* The same arrangement as the PMOS side. The core's mains then sit at the triode device's VDS
* plus the diode's extra VGS over the core cascode. Both grow with the mains' vdss, which runs from
* 0.21 V (ss, -40 C) to 0.32 V (hot), and the mains stay 41 to 49 mV above it over the corners and
* the hot crossings.
* diode: W/L 1 against the core cascode's 80 at 100 uA, eight times its density
xnc_diode VCAS VCAS drain_nc VSS sg13_lv_nmos w=2u l=2u ng=1
* triode, main length
xnc_triode drain_nc VCAS VSS VSS sg13_lv_nmos w=3.7u l=4u ng=1
xdecap_nc VSS VCAS VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* disable clamps
* IREF's clamp carries the host's 100 uA while disabled.
xclamp_iref IREF en_buf VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1
xclamp_pg PG en_buf VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xclamp_pc VCP en_buf VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
xclamp_vcas VCAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* Short stacked pairs hold the leakage into the reference drains and the shift sinks near 0.2 nA
* at ff_1v32_105. Long channels leak more in this kit (Vth near 0.1 V there), and a single 1 um
* device leaks over 1 nA.
xclamp_ra IRA ENB clamp_ra VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_ra_low clamp_ra ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_rb IRB ENB clamp_rb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_rb_low clamp_rb ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_da IDA ENB clamp_da VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_da_low clamp_da ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_db IDB ENB clamp_db VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_db_low clamp_db ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_sa ISA ENB clamp_sa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_sa_low clamp_sa ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_sb ISB ENB clamp_sb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_sb_low clamp_sb ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* The middle generator's are held by MIDENB, so they clamp whenever the mode is off.
xclamp_rm IRM MIDENB clamp_rm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_rm_low clamp_rm MIDENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_dm IDM MIDENB clamp_dm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_dm_low clamp_dm MIDENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_sm ISM MIDENB clamp_sm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_sm_low clamp_sm MIDENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends kurib_bias
