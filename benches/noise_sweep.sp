Kurib noise spectrum: every lane's current noise density from 1 kHz to 100 MHz, for the datasheet's plot
.include cells/kurib.spice
.include benches/host.spice

ven en_source 0 {vdd}
ren en_source en 1k

* lane currents through 0 V sense sources into 1 V/A transresistances, as in the noise bench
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

.control
set wr_singlescale
set wr_vecnames
op
* onoise_spectrum is in A/rtHz through the 1 V/A sense; benches/noise_sweep.py reads the files
foreach lane 0 1 2 3 4 5 6 7
  noise v(sense$lane) vsupply dec 20 1k 100meg
  setplot previous
  wrdata noise_lane{$lane}.txt onoise_spectrum
  destroy all
end
.endc
.end
