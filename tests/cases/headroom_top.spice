* test input: a two-level circuit with one device of each kind that the headroom bench sorts
.subckt leaf VDD VSS ENB IN OUT
* mirror input
xdiode IN IN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* triode, lower half of a self-cascode
xlower low IN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xupper OUT IN low VSS sg13_lv_nmos w=8u l=4u ng=1
xdecap VSS IN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xclamp IN ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xload OUT OUT VDD VDD sg13_lv_pmos w=4u l=1u ng=1
xfilter IN mid VSS rhigh w=1u l=33.7u
.ends leaf

.subckt kurib VDD VSS EN OUT
xleft VDD VSS enb bias out_left leaf
xright VDD VSS enb bias OUT leaf
xwire out_left OUT Rparasitic r=1
.ends kurib
