* test input: a buffer whose OUT is its INN, with no wire resistor to break
.subckt kurib VDD VSS IN OUT
xbuffer VDD VSS bias enb IN OUT OUT kurib_buffer
.ends kurib
