v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} -60 45 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vcm dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ibias dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=bypass dir=out}
B 5 117.5 17.5 122.5 22.5 {name=timer dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 120 -20 100 -20 {}
T {vcm} 95 -26 0 1 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {ibias} -95 -26 0 0 0.15 0.15 {}
L 4 120 0 100 0 {}
T {bypass} 95 -6 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
T {timer} 95 14 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.15 0.15 {}
