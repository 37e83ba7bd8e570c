Kurib bias alone: IRA and IRB against the host's reference current
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* host reference sink, as in the whole-circuit benches
vsense_iref iref host 0
iref host 0 100u
rref host 0 100meg
cref host 0 0.5p

ven en_source 0 {vdd}
ren en_source en 1k

xbias vdd 0 en iref ira irb iba ibb ida idb isa isb vcas enb kurib_bias

* each output held at the voltage of the pin it feeds in the whole circuit
vira ira 0 {da}
virb irb 0 {da}
vida ida 0 {da}
vidb idb 0 {da}
viba iba 0 {ibias}
vibb ibb 0 {ibias}
visa isa 0 {sink}
visb isb 0 {sink}
* the ten cascode gates of the core
cvcas vcas 0 2p

.control
op
let reference = i(vsense_iref)
let error_a = 100 * (i(vira) / reference - 1)
let error_b = 100 * (i(virb) / reference - 1)
let errors = vector(2)
let errors[0] = abs(error_a)
let errors[1] = abs(error_b)
let copy_error_pct = vecmax(errors)
let iref_ua = 1e6 * reference
let ira_ua = 1e6 * i(vira)
let irb_ua = 1e6 * i(virb)
let iba_ua = 1e6 * i(viba)
let ida_ua = 1e6 * i(vida)
let isa_ua = 1e6 * i(visa)
let vcas_v = v(vcas)
echo "copy_error_pct = $&copy_error_pct"
echo "copy_error_a_pct = $&error_a"
echo "copy_error_b_pct = $&error_b"
echo "iref_ua = $&iref_ua"
echo "ira_ua = $&ira_ua"
echo "irb_ua = $&irb_ua"
echo "iba_ua = $&iba_ua"
echo "ida_ua = $&ida_ua"
echo "isa_ua = $&isa_ua"
echo "vcas_v = $&vcas_v"
.endc
.end
