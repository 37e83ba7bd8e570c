Kurib noise: lane current noise density at 1 MHz, and an rhigh segment against 4kTR
.include cells/kurib.spice
.include benches/host.spice

ven en_source 0 {vdd}
ren en_source en 1k

* lane currents through 0 V sense sources into 1 V/A transresistances
vlane0 out0 front 0
vlane1 out1 front 0
vlane2 out2 front 0
vlane3 out3 front 0
vlane4 out4 front 0
vlane5 out5 front 0
vlane6 out6 front 0
vlane7 out7 front 0
vfront front 0 0.6
hsense0 sense0 0 vlane0 1
hsense1 sense1 0 vlane1 1
hsense2 sense2 0 vlane2 1
hsense3 sense3 0 vlane3 1
hsense4 sense4 0 vlane4 1
hsense5 sense5 0 vlane5 1
hsense6 sense6 0 vlane6 1
hsense7 sense7 0 vlane7 1

* one string segment alone, with 1 mV across it to read its resistance
vsegment segment_top 0 1m
xsegment_0 segment_top segment_mid 0 rhigh w=1u l=33.7u
xsegment_1 segment_mid 0 0 rhigh w=1u l=33.7u
hsegment sense_segment 0 vsegment 1
bkelvin kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1meg

.control
op
let segment_ohm = -1m / i(vsegment)
set segment_ohm = "$&segment_ohm"
let kelvin = v(kelvin)
set kelvin = "$&kelvin"

set worst = 0
foreach lane 0 1 2 3 4 5 6 7
  noise v(sense$lane) vsupply lin 1 1meg 1meg
  let value = 1e12 * onoise_spectrum
  echo "pa_rthz_lane$lane = $&value"
  if value > $worst
    set worst = "$&value"
  end
end
echo "worst_pa_rthz = $worst"

* thermal noise of one segment against 4kT/R
noise v(sense_segment) vsupply lin 1 1meg 1meg
let ratio = onoise_spectrum / sqrt(4 * 1.380649e-23 * $kelvin / $segment_ohm)
echo "rhigh_noise_ratio = $&ratio"
.endc
.end
