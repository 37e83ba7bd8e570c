* kurib_shift: level shift from a reference stack's drain down to its gate
.subckt kurib_shift VSS ENB DA GA ISINK

* shift resistor
* 5 x 20 squares of rppd at 5 uA: 0.12 V at ff_1v32_105 to 0.146 V at ss, 1.08 V, 105 C. rppd
* because its spread (235 to 285 Ohm/sq, 170 ppm/K) fits the window between the reference cascode's
* headroom at ff and the PMOS copies' headroom at ss and 1.08 V.
xr_0 DA shift_1 VSS rppd w=1u l=20u b=0
xr_1 shift_1 shift_2 VSS rppd w=1u l=20u b=0
xr_2 shift_2 shift_3 VSS rppd w=1u l=20u b=0
xr_3 shift_3 shift_4 VSS rppd w=1u l=20u b=0
xr_4 shift_4 GA VSS rppd w=1u l=20u b=0

* loop capacitor, 2 pF
* The resistor and the gate capacitance of the stack put a pole inside the reference loop, which
* then kept only 19 to 27 degrees of phase margin. The capacitor bypasses it.
xc_loop GA DA cap_cmim w=36.5u l=36.5u

* sink mirror, 5 uA
* tt, gm/ID 8. L 8 um for a low gds, since the sink's drain (GA) sits 30 to 40 mV above the
* diode's and the sink then takes 0.03 uA more than the copy given back at DA. WL 32 um2 each
* for 0.7 mV sigma(Vth)
xsink_in ISINK ISINK VSS VSS sg13_lv_nmos w=4u l=8u ng=1
xsink GA ISINK VSS VSS sg13_lv_nmos w=4u l=8u ng=1

* disable clamp
* GA is held at VSS here rather than through the shift resistor and the drain clamp 500 um away in
* the bias. A short stacked pair leaks about 0.2 nA into GA at ff_1v32_105.
xclamp GA ENB clamp_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xclamp_low clamp_mid ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends kurib_shift
