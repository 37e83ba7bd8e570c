v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* kurib: cells/kurib.spice"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 60 -100 60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 0 -100 0 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 100 70 120 70 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=EN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=IREF dir=inout}
B 5 117.5 -72.5 122.5 -67.5 {name=OUT0 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=OUT1 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=OUT2 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=OUT3 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=OUT4 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=OUT5 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=OUT6 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=OUT7 dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=MID dir=in}
T {VDD} -95 -66 0 0 0.2 0.2 {}
T {VSS} -95 54 0 0 0.2 0.2 {}
T {EN} -95 -26 0 0 0.2 0.2 {}
T {IREF} -95 14 0 0 0.2 0.2 {}
T {OUT0} 95 -76 0 1 0.2 0.2 {}
T {OUT1} 95 -56 0 1 0.2 0.2 {}
T {OUT2} 95 -36 0 1 0.2 0.2 {}
T {OUT3} 95 -16 0 1 0.2 0.2 {}
T {OUT4} 95 4 0 1 0.2 0.2 {}
T {OUT5} 95 24 0 1 0.2 0.2 {}
T {OUT6} 95 44 0 1 0.2 0.2 {}
T {OUT7} 95 64 0 1 0.2 0.2 {}
T {MID} -95 -6 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 100 -106 0 1 0.2 0.2 {}
