v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 -100 30 100 30 {}
L 4 -100 -30 -100 30 {}
L 4 100 -30 100 30 {}
T {@symname} -60 -60 0 0 0.3 0.3 {}
T {@name} -60 35 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=timer dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vdd dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=vss dir=inout}
L 4 120 -10 100 -10 {}
T {timer} 95 -16 0 1 0.15 0.15 {}
L 4 -120 -10 -100 -10 {}
T {vdd} -95 -16 0 0 0.15 0.15 {}
L 4 -120 10 -100 10 {}
T {vss} -95 4 0 0 0.15 0.15 {}
