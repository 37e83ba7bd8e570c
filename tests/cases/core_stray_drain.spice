* test input: two-lane cores with a cascode that drains no floorplan port

* lane 1's cascode drains an inner net
.subckt core_inner_drain OUT0 OUT1 DA GA DB GB VA VB VCAS VSS
xcas_ra DA VCAS mid_ra VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_ra mid_ra GA VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_0 OUT0 VCAS mid_0 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_0 mid_0 tap0 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_1 hang VCAS mid_1 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_1 mid_1 tap1 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_rb DB VCAS mid_rb VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_rb mid_rb GB VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xr0 VA tap0 VSS rhigh w=1u l=33.7u
xr1 tap0 tap1 VSS rhigh w=1u l=33.7u
xr2 tap1 VB VSS rhigh w=1u l=33.7u
.ends core_inner_drain

* lane 1's cascode drains a port named like a lane beyond the eighth
.subckt core_ninth_lane OUT0 OUT8 DA GA DB GB VA VB VCAS VSS
xcas_ra DA VCAS mid_ra VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_ra mid_ra GA VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_0 OUT0 VCAS mid_0 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_0 mid_0 tap0 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_1 OUT8 VCAS mid_1 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_1 mid_1 tap1 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_rb DB VCAS mid_rb VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_rb mid_rb GB VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xr0 VA tap0 VSS rhigh w=1u l=33.7u
xr1 tap0 tap1 VSS rhigh w=1u l=33.7u
xr2 tap1 VB VSS rhigh w=1u l=33.7u
.ends core_ninth_lane

* both lanes' cascodes drain OUT0
.subckt core_shared_drain OUT0 OUT1 DA GA DB GB VA VB VCAS VSS
xcas_ra DA VCAS mid_ra VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_ra mid_ra GA VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_0 OUT0 VCAS mid_0 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_0 mid_0 tap0 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_1 OUT0 VCAS mid_1 VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_1 mid_1 tap1 VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xcas_rb DB VCAS mid_rb VSS sg13_lv_nmos w=160u l=2u ng=8
xmain_rb mid_rb GB VSS VSS sg13_lv_nmos w=32u l=4u ng=4
xr0 VA tap0 VSS rhigh w=1u l=33.7u
xr1 tap0 tap1 VSS rhigh w=1u l=33.7u
xr2 tap1 VB VSS rhigh w=1u l=33.7u
.ends core_shared_drain
