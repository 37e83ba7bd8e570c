* test input: the leaf of headroom_top.spice as an extraction writes it, the upper half drawn as
* two fingers, one with its drain and source swapped, and the load missing
.subckt leaf VDD VSS ENB IN OUT
X0 IN IN VSS VSS sg13_lv_nmos w=2u l=4u
X1 VSS IN low VSS sg13_lv_nmos w=2u l=4u
X2 OUT IN low VSS sg13_lv_nmos w=4u l=4u
X3 VSS IN VSS VSS sg13_lv_nmos w=10u l=10u
X4 IN ENB VSS VSS sg13_lv_nmos w=1u l=0.5u
X6 low IN OUT VSS sg13_lv_nmos w=4u l=4u
.ends leaf
