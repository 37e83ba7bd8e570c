* a leaf with three pins and a ground
.subckt wires_leaf A B C VSS
r1 A B 1k
r2 B C 1k
.ends wires_leaf
