* Two-point mode: MID held low, the specification's circuit
.param mid_on = 0
