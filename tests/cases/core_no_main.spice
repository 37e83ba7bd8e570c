* test input: a cascode with no main device under it
.subckt core_no_main OUT0 DA GA DB GB VA VB VCAS VSS
xcas_0 OUT0 VCAS mid_0 VSS sg13_lv_nmos w=40u l=0.5u ng=4
xr0 VA VB VSS rhigh w=1u l=20u
.ends core_no_main
