* kurib_core: eleven cascoded stacks, interpolation string and tap capacitors
.subckt kurib_core OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 DA GA DB GB VA VB VCAS VSS DM GM VM

* Stack sizes are shared by all eleven stacks, so reference and lanes see the same density and VDS.
* main: W 32 um, L 4 um, gm/ID 7 at 100 uA (tables tt, L 4 um), WL 128 um2 for 0.34 mV sigma(Vth)
* cascode: W 160 um, L 2 um, gm/ID 17 (tables tt, L 2 um); L 2 um for at least 1 MOhm a lane at 0.6 V (1.10 to
* 1.28 MOhm in a stack scan with the main 40 to 60 mV above vdss), W for a low VGS and floor

* reference A, x = 0 um
xcas_ra DA VCAS mid_ra VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_ra mid_ra GA VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* lane 0, x = 100 um
xcas_0 OUT0 VCAS mid_0 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_0 mid_0 tap0 VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* lane 1, x = 200 um
xcas_1 OUT1 VCAS mid_1 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_1 mid_1 tap1 VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* lane 2, x = 300 um
xcas_2 OUT2 VCAS mid_2 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_2 mid_2 tap2 VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* lane 3, x = 400 um
xcas_3 OUT3 VCAS mid_3 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_3 mid_3 tap3 VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* reference M, x = 450 um, the middle generator's stack for the three-point mode (MID high). With
* MID low the bias gives DM no current and the middle level shift holds GM at VSS.
xcas_rm DM VCAS mid_rm VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_rm mid_rm GM VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* lane 4, x = 500 um
xcas_4 OUT4 VCAS mid_4 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_4 mid_4 tap4 VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* lane 5, x = 600 um
xcas_5 OUT5 VCAS mid_5 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_5 mid_5 tap5 VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* lane 6, x = 700 um
xcas_6 OUT6 VCAS mid_6 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_6 mid_6 tap6 VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* lane 7, x = 800 um
xcas_7 OUT7 VCAS mid_7 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_7 mid_7 tap7 VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* reference B, x = 900 um
xcas_rb DB VCAS mid_rb VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_rb mid_rb GB VSS VSS sg13_lv_nmos w=32u l=4u ng=4

* Interpolation string, 9 x 100 kOhm, each segment two identical 50 kOhm rhigh units (w 1 um, l 33.7 um).
* 100 kOhm, not 200 kOhm, because each sink gate leaks about 1.2 nA at ff and 105 C and the string
* would otherwise sag 1.5 mV at the middle taps. The inner node of the segment between lanes 3 and 4
* is VM, which the middle generator drives in the three-point mode; it has no capacitor.
xr0_0 VA str0 VSS rhigh w=1u l=33.7u
xr0_1 str0 tap0 VSS rhigh w=1u l=33.7u
xr1_0 tap0 str1 VSS rhigh w=1u l=33.7u
xr1_1 str1 tap1 VSS rhigh w=1u l=33.7u
xr2_0 tap1 str2 VSS rhigh w=1u l=33.7u
xr2_1 str2 tap2 VSS rhigh w=1u l=33.7u
xr3_0 tap2 str3 VSS rhigh w=1u l=33.7u
xr3_1 str3 tap3 VSS rhigh w=1u l=33.7u
xr4_0 tap3 VM VSS rhigh w=1u l=33.7u
xr4_1 VM tap4 VSS rhigh w=1u l=33.7u
xr5_0 tap4 str5 VSS rhigh w=1u l=33.7u
xr5_1 str5 tap5 VSS rhigh w=1u l=33.7u
xr6_0 tap5 str6 VSS rhigh w=1u l=33.7u
xr6_1 str6 tap6 VSS rhigh w=1u l=33.7u
xr7_0 tap6 str7 VSS rhigh w=1u l=33.7u
xr7_1 str7 tap7 VSS rhigh w=1u l=33.7u
xr8_0 tap7 str8 VSS rhigh w=1u l=33.7u
xr8_1 str8 VB VSS rhigh w=1u l=33.7u

* Tap capacitors, 3 x 6.7 pF cap_cmim per lane (MIM.g caps one device at 5625 um2), none at the string ends
xc0_0 tap0 VSS cap_cmim w=66.8u l=66.8u
xc0_1 tap0 VSS cap_cmim w=66.8u l=66.8u
xc0_2 tap0 VSS cap_cmim w=66.8u l=66.8u
xc1_0 tap1 VSS cap_cmim w=66.8u l=66.8u
xc1_1 tap1 VSS cap_cmim w=66.8u l=66.8u
xc1_2 tap1 VSS cap_cmim w=66.8u l=66.8u
xc2_0 tap2 VSS cap_cmim w=66.8u l=66.8u
xc2_1 tap2 VSS cap_cmim w=66.8u l=66.8u
xc2_2 tap2 VSS cap_cmim w=66.8u l=66.8u
xc3_0 tap3 VSS cap_cmim w=66.8u l=66.8u
xc3_1 tap3 VSS cap_cmim w=66.8u l=66.8u
xc3_2 tap3 VSS cap_cmim w=66.8u l=66.8u
xc4_0 tap4 VSS cap_cmim w=66.8u l=66.8u
xc4_1 tap4 VSS cap_cmim w=66.8u l=66.8u
xc4_2 tap4 VSS cap_cmim w=66.8u l=66.8u
xc5_0 tap5 VSS cap_cmim w=66.8u l=66.8u
xc5_1 tap5 VSS cap_cmim w=66.8u l=66.8u
xc5_2 tap5 VSS cap_cmim w=66.8u l=66.8u
xc6_0 tap6 VSS cap_cmim w=66.8u l=66.8u
xc6_1 tap6 VSS cap_cmim w=66.8u l=66.8u
xc6_2 tap6 VSS cap_cmim w=66.8u l=66.8u
xc7_0 tap7 VSS cap_cmim w=66.8u l=66.8u
xc7_1 tap7 VSS cap_cmim w=66.8u l=66.8u
xc7_2 tap7 VSS cap_cmim w=66.8u l=66.8u

* The VSS rail is drawn in the layout, where its drop is worked out beside it. Extraction is
* capacitance only, so the rail has no resistors here.

.ends kurib_core
