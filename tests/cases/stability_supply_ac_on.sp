test input: a double-injection deck that leaves the supply's AC on during the injections
vsupply vdd_source 0 dc 1.2 ac 1
rsupply vdd_source vdd 1
vinject_0 va probe_0 dc 0 ac 0
iinject_0 0 probe_0 dc 0 ac 0
.control
op
alter @v.xdut.vinject_0[acmag] = 1
ac dec 40 10 1g
alter @v.xdut.vinject_0[acmag] = 0
alter @i.xdut.iinject_0[acmag] = 1
ac dec 40 10 1g
alter @i.xdut.iinject_0[acmag] = 0
.endc
.end
