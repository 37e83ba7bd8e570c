* kurib_buffer: two-stage OTA with indirect compensation, unity gain wired outside
.subckt kurib_buffer VDD VSS IBIAS ENB INP INN OUT

* bias mirror
* 10 uA, gm/ID 12 (tables tt, L 4 um)
xbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=12u l=4u ng=2
* two bias units, 20 uA tail
xtail tail IBIAS VSS VSS sg13_lv_nmos w=24u l=4u ng=4
* four bias units, 40 uA second-stage load
xsink OUT IBIAS VSS VSS sg13_lv_nmos w=48u l=4u ng=8

* input pair
* Each input device is split into a long lower half and a short wide upper half.
* The upper half of the INP device acts as the cascode that Cc is returned to, so the compensation
* node is referred to VSS rather than VDD and supply ripple does not reach OUT through Cc.
* Above the Cc zero the loop gain flattens at about gm(lower half) / gm(upper half), so that
* ratio sets the gain margin. The lower halves run nearer strong inversion (gm/ID about 10,
* W/L 1.5, WL 150 um2 for offset) and the upper halves in weak inversion (gm/ID 28, tables tt,
* L 1 um), which leaves the flat part near -9 dB.
xinput_na input_mid INN tail VSS sg13_lv_nmos w=15u l=10u ng=4
xinput_nb mirror INN input_mid VSS sg13_lv_nmos w=60u l=1u ng=4
xinput_pa comp INP tail VSS sg13_lv_nmos w=15u l=10u ng=4
xinput_pb stage1 INP comp VSS sg13_lv_nmos w=60u l=1u ng=4

* mirror load
* 10 uA, W 6 um, L 1.5 um, near strong inversion (gm/ID about 8, tables tt). The mirror pole sits
* near the phase crossover and moves with gm/(W L), while the load's share of the offset goes
* with gm/sqrt(W L), so a low gm/ID buys both. A 12 um2 load at L 1 um and gm/ID 12 met the gain
* margin too, with 0.92% against 0.78% worst lane sigma (30 seeds at tt, schematic core).
xload_n mirror mirror VDD VDD sg13_lv_pmos w=6u l=1.5u ng=2
xload_p stage1 mirror VDD VDD sg13_lv_pmos w=6u l=1.5u ng=2

* second stage
* Width set by simulation for zero systematic offset (within 20 uV at the three corners): the
* sink runs above four bias units because its VDS is higher than the diode's, and the drive's
* VSG at 40 uA must still equal the load's at 10 uA.
xdrive OUT stage1 VDD VDD sg13_lv_pmos w=33u l=1.5u ng=8

* compensation
* 2.9 pF from OUT to the cascode source. MIM tracks the cap corner, so the size is set at ss
* devices with cap bcs, where Cc is 10% low and the phase margin least, and ff with cap wcs,
* where the unity-gain frequency is least (3.0 MHz).
xcomp OUT comp cap_cmim w=44u l=44u
* PMOS gate capacitor on stage1 lowers the Q of the pole pair of the second-stage loop through
* Cc, which buys gain margin at some cost in phase margin
xdamp VDD stage1 VDD VDD sg13_lv_pmos w=30u l=10u ng=1

* disable
xenable_p enable ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xenable_n enable ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* The stage1 switch is 0.5 um long because its off leakage into the high-impedance stage1 node
* shows up as offset (0.7 nA at ff_1v32_105).
xoff_gate stage1 enable VDD VDD sg13_lv_pmos w=1u l=0.5u
xoff_out OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.5u
xoff_bias IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u

.ends kurib_buffer
