* a top level in the form of cells/kurib.spice, with two wires
.subckt wires_top VDD VSS
xbias ira VSS wires_bias
xleaf da inn va VSS wires_leaf
.include kurib_wires.spice
.ends wires_top
