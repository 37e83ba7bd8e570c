* supply behind 1 Ohm, host reference sink and the macro
vsupply vdd_source 0 dc {vdd} ac 1
rsupply vdd_source vdd 1
vsense_iref iref host 0
iref host 0 100u
rref host 0 100meg
cref host 0 0.5p
xdut vdd 0 en iref out0 out1 out2 out3 out4 out5 out6 out7 mid kurib
* mode pin: MID_ON is 1 in the three-point mode and 0 in the two-point mode (benches/mode_*.spice)
vmid mid 0 {mid_on*vdd}
