v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ref dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {@name} 5 -95 0 0 0.2 0.2 {}
T {in} -55 -28 0 0 0.15 0.15 {}
T {ref} -55 12 0 0 0.15 0.15 {}
T {+} 45 -28 0 0 0.2 0.2 {}
T {-} 45 12 0 0 0.2 0.2 {}
T {ibias} -55 32 0 0 0.15 0.15 {}
