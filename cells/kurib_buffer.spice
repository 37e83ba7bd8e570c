* kurib_buffer: two-stage OTA with indirect compensation, unity gain wired outside
.subckt kurib_buffer VDD VSS IBIAS ENB INP INN OUT

* bias mirror
* Every copy is built from the diode's own 2.75 um finger, because a copy drawn as one wide
* finger carried 56% more than its W/L share. gm/ID 15 at tt keeps the diode 46 mV above vdss at
* ff, 105 C.
xbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=22u l=4u ng=8
* 10 uA tail, 0.19 V on its drain at tt
xtail tail IBIAS VSS VSS sg13_lv_nmos w=22u l=4u ng=8
* 32 uA second stage
xsink OUT IBIAS VSS VSS sg13_lv_nmos w=66u l=4u ng=24

* input pair
* Weak inversion (gm/ID 18 at tt, 14 hot) keeps VGS at 0.20 V at the lowest GA (ff, 105 C), so
* the tail stays 44 mV or more above vdss at every corner. WL 156 um2 per device for offset.
xinput_n drain_n INN tail VSS sg13_lv_nmos w=26u l=6u ng=4
xinput_p comp INP tail VSS sg13_lv_nmos w=26u l=6u ng=4

* cascode gate
* The gate sits a fixed step above a copy of the tail voltage taken from INP, so it follows GA
* over the corners and stays quiet. A gate referred to the tail itself moves with INN and cost
* 4 dB of gain margin.
xlevel feed_gate INP level VSS sg13_lv_nmos w=8.5u l=6u ng=1
xlevel_sink level IBIAS VSS VSS sg13_lv_nmos w=5.5u l=4u ng=2
xfeed_diode feed_gate feed_gate VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xfeed cascode_gate feed_gate VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* Part of the step is 1.2 uA through 77 kOhm of rppd, which hardly drifts, because with a diode
* alone the step grew 0.12 V from cold to hot and left no room for the cascodes at ss, 1.08 V,
* 105 C.
xshift cascode_gate shift_mid VSS rppd w=0.5u l=150u
xshift_diode shift_mid shift_mid level VSS sg13_lv_nmos w=1u l=1u ng=1
* 3.6 pF holds the cascode gate against the signal on the cascode sources
xdecap VSS cascode_gate VSS VSS sg13_lv_nmos w=30u l=10u ng=1

* cascodes
* Above the zero of Cc the loop gain flattens near gm(input) / gm(cascode). The cascodes carry
* 11.2 uA against the input devices' 4.8 uA, in weak inversion (gm/ID 28 at tt), which puts the
* flat part near -11 dB.
xcascode_n mirror cascode_gate drain_n VSS sg13_lv_nmos w=40u l=0.35u ng=4
xcascode_p stage1 cascode_gate comp VSS sg13_lv_nmos w=40u l=0.35u ng=4
* 6.5 uA each into the cascode sources. More raised the gain margin but not the matching: at
* 11.6 uA the load and these sinks took the worst lane sigma to 1.43%. The drains sit 0.24 V or
* more above vdss, so L is 16 um for 660 um2 a device, which cuts their share of the offset from
* 0.84 mV to about 0.25 mV at little cost in capacitance on the cascode sources.
xboost_n drain_n IBIAS VSS VSS sg13_lv_nmos w=41.25u l=16u ng=15
xboost_p comp IBIAS VSS VSS sg13_lv_nmos w=41.25u l=16u ng=15

* mirror load
* gm/ID 15 at tt keeps VSG at 0.44 V at ss, 1.08 V, 105 C, which leaves the cascodes 44 mV
* above vdss there. WL 122 um2 per device for offset, as far as the mirror pole allows.
xload_n mirror mirror VDD VDD sg13_lv_pmos w=54u l=2.25u ng=6
xload_p stage1 mirror VDD VDD sg13_lv_pmos w=54u l=2.25u ng=6

* second stage
* Same length and density as the load, so stage1 sits at the mirror voltage. The width was set
* by simulation for a systematic offset within 0.07 mV at every corner.
xdrive OUT stage1 VDD VDD sg13_lv_pmos w=148.5u l=2.25u ng=16

* compensation
* 3.0 pF from OUT to the INP cascode source, a node referred to VSS, so supply ripple does not
* reach OUT through Cc. The weak-inversion pair's gm runs as 1/T, so the unity-gain frequency
* spreads 1.9 to 1 from fast devices cold with cap bcs to ss devices, 1.08 V, 105 C with cap
* wcs. Cc is set for 60 degrees at the first with room to spare and 3.0 MHz at the second.
xcomp OUT comp cap_cmim w=45u l=45u
* PMOS gate capacitor on stage1 lowers the Q of the pole pair of the second-stage loop through
* Cc, which buys gain margin at some cost in phase margin. It is small because the drive's own
* gate already loads stage1.
xdamp VDD stage1 VDD VDD sg13_lv_pmos w=10u l=10u ng=1

* disable
xenable_p enable ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xenable_n enable ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* The stage1 switch is 0.5 um long because its off leakage into the high-impedance stage1 node
* shows up as offset (0.7 nA at ff_1v32_105).
xoff_gate stage1 enable VDD VDD sg13_lv_pmos w=1u l=0.5u
xoff_out OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.5u
xoff_bias IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u

.ends kurib_buffer
