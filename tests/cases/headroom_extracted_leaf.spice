* test input: the leaf of headroom_top.spice as an extraction writes it, fingers renamed and the
* lower half's drain and source swapped
.subckt leaf VDD VSS ENB IN OUT
X0 IN IN VSS VSS sg13_lv_nmos w=2u l=4u
X1 VSS IN low VSS sg13_lv_nmos w=2u l=4u
X2 OUT IN low VSS sg13_lv_nmos w=8u l=4u
X3 VSS IN VSS VSS sg13_lv_nmos w=10u l=10u
X4 IN ENB VSS VSS sg13_lv_nmos w=1u l=0.5u
X5 OUT OUT VDD VDD sg13_lv_pmos w=4u l=1u
.ends leaf
