* test input: a .subckt that never ends
.subckt broken A B
xm A B A A sg13_lv_nmos w=1u l=1u
