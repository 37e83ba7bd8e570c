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
* lower halves: gm/ID 15 (tables tt, between L 4 and 8 um), WL 150 um2 for offset
* upper halves: weak inversion near the peak of the L 1 um curve (gm/ID above 24), so the cascode
* gm is about twice the pair's (gm/ID 28 against 14 at tt), which sets the gain margin
xinput_na input_mid INN tail VSS sg13_lv_nmos w=30u l=5u ng=4
xinput_nb mirror INN input_mid VSS sg13_lv_nmos w=60u l=1u ng=4
xinput_pa comp INP tail VSS sg13_lv_nmos w=30u l=5u ng=4
xinput_pb stage1 INP comp VSS sg13_lv_nmos w=60u l=1u ng=4

* mirror load
* 10 uA, gm/ID 12 (tables tt, L 2 um)
xload_n mirror mirror VDD VDD sg13_lv_pmos w=24u l=2u ng=2
xload_p stage1 mirror VDD VDD sg13_lv_pmos w=24u l=2u ng=2

* second stage
* Four load units plus 8%, because the sink runs 4 to 5% above four bias units (its VDS is higher
* than the diode's) and the wider device keeps stage1 at the mirror voltage, which nulls the offset.
xdrive OUT stage1 VDD VDD sg13_lv_pmos w=104u l=2u ng=8

* compensation
* 6.1 pF from OUT to the cascode source. MIM tracks the cap corner, so the size is set at ss
* devices with cap bcs, where Cc is 10% low and the margin least, and ff with cap wcs, where the
* unity-gain frequency is least.
xcomp OUT comp cap_cmim w=64u l=64u
* PMOS gate capacitor on stage1 damps the pole pair of the second-stage loop through Cc, which
* lifts the gain margin (from about 6 dB to 8 dB at tt, measured with Cc at 5.4 pF)
xdamp VDD stage1 VDD VDD sg13_lv_pmos w=40u l=10u ng=1

* disable
xenable_p enable ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xenable_n enable ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* The stage1 switch is 0.5 um long because its off leakage into the high-impedance stage1 node
* shows up as offset (0.7 nA at ff_1v32_105).
xoff_gate stage1 enable VDD VDD sg13_lv_pmos w=1u l=0.5u
xoff_out OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.5u
xoff_bias IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u

.ends kurib_buffer
