* a core whose transistor carries m=
.subckt cdl_multiplier D G VSS
xm0 D G VSS VSS sg13_lv_nmos w=32u l=4u ng=4 m=2
.ends cdl_multiplier
