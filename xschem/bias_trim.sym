v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=iin dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=trim3 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=trim2 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=trim1 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=trim0 dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=ib_vcm dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=ib_gin dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=ib_gs dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=ib_gl dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=ib_l1z dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ib_l1x dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ib_l2z dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ib_l2x dir=out}
B 5 117.5 57.5 122.5 62.5 {name=ib_l3z dir=out}
B 5 117.5 77.5 122.5 82.5 {name=ib_l3x dir=out}
B 5 117.5 97.5 122.5 102.5 {name=ib_buf dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 -100 -100 -100 {}
T {iin} -95 -106 0 0 0.15 0.15 {}
L 4 -120 -80 -100 -80 {}
T {trim3} -95 -86 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {trim2} -95 -66 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
T {trim1} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {trim0} -95 -26 0 0 0.15 0.15 {}
L 4 120 -100 100 -100 {}
T {ib_vcm} 95 -106 0 1 0.15 0.15 {}
L 4 120 -80 100 -80 {}
T {ib_gin} 95 -86 0 1 0.15 0.15 {}
L 4 120 -60 100 -60 {}
T {ib_gs} 95 -66 0 1 0.15 0.15 {}
L 4 120 -40 100 -40 {}
T {ib_gl} 95 -46 0 1 0.15 0.15 {}
L 4 120 -20 100 -20 {}
T {ib_l1z} 95 -26 0 1 0.15 0.15 {}
L 4 120 0 100 0 {}
T {ib_l1x} 95 -6 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
T {ib_l2z} 95 14 0 1 0.15 0.15 {}
L 4 120 40 100 40 {}
T {ib_l2x} 95 34 0 1 0.15 0.15 {}
L 4 120 60 100 60 {}
T {ib_l3z} 95 54 0 1 0.15 0.15 {}
L 4 120 80 100 80 {}
T {ib_l3x} 95 74 0 1 0.15 0.15 {}
L 4 120 100 100 100 {}
T {ib_buf} 95 94 0 1 0.15 0.15 {}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.15 0.15 {}
