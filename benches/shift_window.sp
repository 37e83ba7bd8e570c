Kurib level shift alone: DA less GA with the reference drain at the corner's voltage
vsupply vdd 0 {vdd}

* reference drain, held by the diode-connected stack
vda da_source 0 {da}
rda da_source da 1
* shift current from kurib_bias: 5 uA with a cascoded PMOS copy's 100 MOhm and 0.5 pF
isink vdd isink 5u
rsink vdd isink 100meg
csink vdd isink 0.5p
venb enb_source 0 0
renb enb_source enb 1k

xshift 0 enb da ga isink kurib_shift
* reference main's gate and the buffer input
cga ga 0 1p

.control
* Window of DA less GA (mV). Below it the reference cascode loses its 30 mV above vdss at
* ff_1v32_105, above it the PMOS copy feeding DA does at ss, 1.08 V, 105 C.
let window_low = 116
let window_high = 155

op
let shift_mv = 1000 * (v(da) - v(ga))
let margins = vector(2)
let margins[0] = shift_mv - window_low
let margins[1] = window_high - shift_mv
let window_margin_mv = vecmin(margins)
let ga_v = v(ga)
echo "shift_mv = $&shift_mv"
echo "window_margin_mv = $&window_margin_mv"
echo "ga_v = $&ga_v"
.endc
.end
