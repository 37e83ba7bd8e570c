Kurib middle switch alone: on-resistance near VM, and leakage when open
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* closed: both ends near VM, 10 mV apart
va a 0 0.495
vb b 0 0.505
xswitch 0 en a b kurib_switch

.control
op
let on_kohm = 1e-3 * 0.01 / abs(i(vb))
echo "on_kohm = $&on_kohm"

* open: B at VM's level with MID low, A where the middle buffer's clamp holds it
alter ven dc = 0
alter va dc = 0
alter vb dc = 0.45
op
let off_na = 1e9 * abs(i(vb))
echo "off_na = $&off_na"
.endc
.end
