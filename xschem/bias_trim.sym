v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
T {@name} -60 115 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=iin dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=trim3 dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=trim2 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=trim1 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim0 dir=in}
B 5 117.5 -92.5 122.5 -87.5 {name=ib_gin dir=out}
B 5 117.5 -72.5 122.5 -67.5 {name=ib_gs dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=ib_gl dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=ib_l1z dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=ib_l1x dir=out}
B 5 117.5 7.5 122.5 12.5 {name=ib_l2z dir=out}
B 5 117.5 27.5 122.5 32.5 {name=ib_l2x dir=out}
B 5 117.5 47.5 122.5 52.5 {name=ib_l3z dir=out}
B 5 117.5 67.5 122.5 72.5 {name=ib_l3x dir=out}
B 5 117.5 87.5 122.5 92.5 {name=ib_buf dir=out}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 4 -120 -90 -100 -90 {}
T {iin} -95 -96 0 0 0.15 0.15 {}
L 4 -120 -70 -100 -70 {}
T {trim3} -95 -76 0 0 0.15 0.15 {}
L 4 -120 -50 -100 -50 {}
T {trim2} -95 -56 0 0 0.15 0.15 {}
L 4 -120 -30 -100 -30 {}
T {trim1} -95 -36 0 0 0.15 0.15 {}
L 4 -120 -10 -100 -10 {}
T {trim0} -95 -16 0 0 0.15 0.15 {}
L 4 120 -90 100 -90 {}
T {ib_gin} 95 -96 0 1 0.15 0.15 {}
L 4 120 -70 100 -70 {}
T {ib_gs} 95 -76 0 1 0.15 0.15 {}
L 4 120 -50 100 -50 {}
T {ib_gl} 95 -56 0 1 0.15 0.15 {}
L 4 120 -30 100 -30 {}
T {ib_l1z} 95 -36 0 1 0.15 0.15 {}
L 4 120 -10 100 -10 {}
T {ib_l1x} 95 -16 0 1 0.15 0.15 {}
L 4 120 10 100 10 {}
T {ib_l2z} 95 4 0 1 0.15 0.15 {}
L 4 120 30 100 30 {}
T {ib_l2x} 95 24 0 1 0.15 0.15 {}
L 4 120 50 100 50 {}
T {ib_l3z} 95 44 0 1 0.15 0.15 {}
L 4 120 70 100 70 {}
T {ib_l3x} 95 64 0 1 0.15 0.15 {}
L 4 120 90 100 90 {}
T {ib_buf} 95 84 0 1 0.15 0.15 {}
L 4 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.15 0.15 {}
