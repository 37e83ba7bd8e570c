* test input: two schematic devices on the same terminal nets, which no finder by nets can tell apart
.subckt leaf VDD VSS IN OUT
xleft OUT IN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xright OUT IN VSS VSS sg13_lv_nmos w=2u l=4u ng=1
.ends leaf
