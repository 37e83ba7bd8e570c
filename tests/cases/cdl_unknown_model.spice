* a core with a device that has no CDL form
.subckt cdl_unknown_model A B VSS
xr0 A B VSS rsil w=1u l=10u
.ends cdl_unknown_model
