Kurib bias alone: the copies against the host's reference current, in both modes
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* host reference sink, as in the whole-circuit benches
vsense_iref iref host 0
iref host 0 100u
rref host 0 100meg
cref host 0 0.5p

ven en_source 0 {vdd}
ren en_source en 1k
vmid mid_source 0 0
rmid mid_source mid 1k

xbias vdd 0 en iref ira irb iba ibb ida idb isa isb vcas enb mid irm ibm idm ism miden midenb kurib_bias

* each output held at the voltage of the pin it feeds in the whole circuit
vira ira 0 {da}
virb irb 0 {da}
vida ida 0 {da}
vidb idb 0 {da}
viba iba 0 {ibias}
vibb ibb 0 {ibias}
visa isa 0 {sink}
visb isb 0 {sink}
* The middle outputs start at VSS, where the middle generator's clamps hold them with MID low.
* That is also the largest voltage across the copies that are off.
virm irm 0 0
vibm ibm 0 0
vidm idm 0 0
vism ism 0 0
* the ten cascode gates of the core
cvcas vcas 0 2p

.control
* two-point mode: MID low
op
let reference_low = i(vsense_iref)
let error_a_low = 100 * (i(vira) / reference_low - 1)
let error_b_low = 100 * (i(virb) / reference_low - 1)
let off = vector(4)
let off[0] = abs(i(virm))
let off[1] = abs(i(vibm))
let off[2] = abs(i(vidm))
let off[3] = abs(i(vism))
let mid_off_ua = 1e6 * vecmax(off)
let ira_low_ua = 1e6 * i(vira)
let copy_error_low_pct = max(abs(error_a_low), abs(error_b_low))
echo "copy_error_a_low_pct = $&error_a_low"
echo "copy_error_b_low_pct = $&error_b_low"
echo "mid_off_ua = $&mid_off_ua"
echo "ira_low_ua = $&ira_low_ua"
* the second op starts a new plot, so the figures the comparison needs are kept as variables
set copy_error_low = $&copy_error_low_pct
set ira_low = $&ira_low_ua

* three-point mode: MID high, the middle outputs at their pins' voltages
let supply_v = @vsupply[dc]
let drain_v = @vira[dc]
let bias_v = @viba[dc]
let sink_v = @visa[dc]
alter vmid dc = $&supply_v
alter virm dc = $&drain_v
alter vibm dc = $&bias_v
alter vidm dc = $&drain_v
alter vism dc = $&sink_v
op
let reference = i(vsense_iref)
let error_a = 100 * (i(vira) / reference - 1)
let error_b = 100 * (i(virb) / reference - 1)
let error_m = 100 * (i(virm) / reference - 1)
let error_bm = 100 * (i(vibm) / i(viba) - 1)
let error_dm = 100 * (i(vidm) / i(vida) - 1)
let error_sm = 100 * (i(vism) / i(visa) - 1)

let copy_error_pct = max(max(abs(error_a), abs(error_b)), $copy_error_low)
let copy_error_m_pct = abs(error_m)
let iref_ua = 1e6 * reference
let ira_ua = 1e6 * i(vira)
let irb_ua = 1e6 * i(virb)
let irm_ua = 1e6 * i(virm)
let iba_ua = 1e6 * i(viba)
let ibm_ua = 1e6 * i(vibm)
let ida_ua = 1e6 * i(vida)
let idm_ua = 1e6 * i(vidm)
let isa_ua = 1e6 * i(visa)
let ism_ua = 1e6 * i(vism)
let ira_mode_shift_pct = 100 * (1e6 * i(vira) / $ira_low - 1)
let vcas_v = v(vcas)
echo "copy_error_pct = $&copy_error_pct"
echo "copy_error_a_pct = $&error_a"
echo "copy_error_b_pct = $&error_b"
echo "copy_error_m_pct = $&copy_error_m_pct"
echo "copy_error_bm_pct = $&error_bm"
echo "copy_error_dm_pct = $&error_dm"
echo "copy_error_sm_pct = $&error_sm"
echo "ira_mode_shift_pct = $&ira_mode_shift_pct"
echo "iref_ua = $&iref_ua"
echo "ira_ua = $&ira_ua"
echo "irb_ua = $&irb_ua"
echo "irm_ua = $&irm_ua"
echo "iba_ua = $&iba_ua"
echo "ibm_ua = $&ibm_ua"
echo "ida_ua = $&ida_ua"
echo "idm_ua = $&idm_ua"
echo "isa_ua = $&isa_ua"
echo "ism_ua = $&ism_ua"
echo "vcas_v = $&vcas_v"
.endc
.end
