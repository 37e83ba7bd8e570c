* test input: two lanes, the first string segment twice as long as the others
.subckt core_uneven OUT0 OUT1 DA GA DB GB VA VB VCAS VSS
xcas_ra DA VCAS mid_ra VSS sg13_lv_nmos w=40u l=0.5u ng=4
xmain_ra mid_ra GA VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_1 OUT1 VCAS mid_1 VSS sg13_lv_nmos w=40u l=0.5u ng=4
xmain_1 mid_1 tap1 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_0 OUT0 VCAS mid_0 VSS sg13_lv_nmos w=40u l=0.5u ng=4
xmain_0 mid_0 tap0 VSS VSS sg13_lv_nmos
+ w=32u l=4u ng=4
xcas_rb DB VCAS mid_rb VSS sg13_lv_nmos w=40u l=0.5u ng=4
xmain_rb mid_rb GB VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xr0 VA tap0 VSS rhigh w=1u l=20u
xr1 tap0 tap1 VSS rhigh w=1u l=10u
xr2 tap1 VB VSS rhigh w=1u l=10u
rrail VSS VSS2 0.1
.ends core_uneven
