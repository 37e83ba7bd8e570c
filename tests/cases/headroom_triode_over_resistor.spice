* test input: a triode comment that stands over a resistor
.subckt leaf A B VSS
* triode load
xload A B VSS rhigh w=1u l=33.7u
.ends leaf
