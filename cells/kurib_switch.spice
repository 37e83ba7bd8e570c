* kurib_switch: series switch between the middle buffer's output and the string node VM
.subckt kurib_switch VSS EN A B

* A short stacked NMOS pair, closed while EN (MIDEN) is high. It sits inside the middle buffer's
* loop, which senses VM itself (Kelvin), so its on-resistance sets no DC error; the buffer's
* stability run holds it at its largest, ss_1v08_m40, where W 1 um, L 0.13 um a device gives about
* 125 kOhm for the pair at 0.5 V. Open, the pair isolates VM from the buffer, whose own clamp holds
* A at VSS: the stack leaks about 0.65 nA from VM at ff_1v32_105 (0.45 V across it), within the
* 1.5 nA that VM may take from all sources with MID low. L 0.13 um, because the longer devices of
* this kit leak more.
xpass_b B EN pass_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpass_a pass_mid EN A VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends kurib_switch
