* test input: two lanes with crossed taps, OUT0's main gate on the second tap and OUT1's on the first
.subckt core_taps_crossed OUT0 OUT1 DA GA DB GB VA VB VCAS VSS
xcas_ra DA VCAS mid_ra VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_ra mid_ra GA VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_0 OUT0 VCAS mid_0 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_0 mid_0 tap1 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_1 OUT1 VCAS mid_1 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_1 mid_1 tap0 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_rb DB VCAS mid_rb VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_rb mid_rb GB VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xr0 VA tap0 VSS rhigh w=1u l=33.7u
xr1 tap0 tap1 VSS rhigh w=1u l=33.7u
xr2 tap1 VB VSS rhigh w=1u l=33.7u
.ends core_taps_crossed
