* Three-point mode: MID held high, the middle generator drives VM
.param mid_on = 1
