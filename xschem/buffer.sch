v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
buffer.sch
NMOS source follower output buffer
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MF L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {about 0.7 mS at 35 uA} 45 -222 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {bias diode, copies of 4/1} 45 18 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MS_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=sink}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {sink, 27 x ibias, about 34 uA} 45 178 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 200 0 0 {name=MS_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 100 200 0 0 {name=l14 lab=sink}
C {devices/lab_pin.sym} 140 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 140 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=MS_3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 220 200 0 0 {name=l18 lab=sink}
C {devices/lab_pin.sym} 260 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 260 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 200 0 0 {name=MS_4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 340 200 0 0 {name=l22 lab=sink}
C {devices/lab_pin.sym} 380 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 380 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 200 0 0 {name=MS_5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 460 200 0 0 {name=l26 lab=sink}
C {devices/lab_pin.sym} 500 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 500 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MS_6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=sink}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MS_7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 700 200 0 0 {name=l34 lab=sink}
C {devices/lab_pin.sym} 740 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=MS_8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 820 200 0 0 {name=l38 lab=sink}
C {devices/lab_pin.sym} 860 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 860 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 200 0 0 {name=MS_9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 940 200 0 0 {name=l42 lab=sink}
C {devices/lab_pin.sym} 980 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 980 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 200 0 0 {name=MS_10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l46 lab=sink}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MS_11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l50 lab=sink}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 200 0 0 {name=MS_12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l54 lab=sink}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 200 0 0 {name=MS_13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l58 lab=sink}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 200 0 0 {name=MS_14 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 170 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l62 lab=sink}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 200 0 0 {name=MS_15 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l65 lab=out}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l66 lab=sink}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MS_16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l70 lab=sink}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 200 0 0 {name=MS_17 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l74 lab=sink}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 200 0 0 {name=MS_18 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 170 0 1 {name=l77 lab=out}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l78 lab=sink}
C {devices/lab_pin.sym} 2060 230 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2060 200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 200 0 0 {name=MS_19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 170 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l82 lab=sink}
C {devices/lab_pin.sym} 2180 230 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2180 200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 200 0 0 {name=MS_20 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l86 lab=sink}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MS_21 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l90 lab=sink}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 200 0 0 {name=MS_22 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l93 lab=out}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l94 lab=sink}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 200 0 0 {name=MS_23 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 170 0 1 {name=l97 lab=out}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l98 lab=sink}
C {devices/lab_pin.sym} 2660 230 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2660 200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 200 0 0 {name=MS_24 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 170 0 1 {name=l101 lab=out}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l102 lab=sink}
C {devices/lab_pin.sym} 2780 230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2780 200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 200 0 0 {name=MS_25 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2900 170 0 1 {name=l105 lab=out}
C {devices/lab_pin.sym} 2860 200 0 0 {name=l106 lab=sink}
C {devices/lab_pin.sym} 2900 230 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2900 200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=MS_26 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l110 lab=sink}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 200 0 0 {name=MS_27 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 170 0 1 {name=l113 lab=out}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l114 lab=sink}
C {devices/lab_pin.sym} 3140 230 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3140 200 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 40 0 0 {name=RF W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 10 0 1 {name=l117 lab=ibias}
C {devices/lab_pin.sym} 360 70 0 1 {name=l118 lab=sink}
C {devices/lab_pin.sym} 340 40 0 0 {name=l119 lab=vss}
T {about 190k} 405 18 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 40 0 0 {name=CF1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 10 0 1 {name=l120 lab=sink}
C {devices/lab_pin.sym} 720 70 0 1 {name=l121 lab=vss}
T {2 x 5 pF} 765 18 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 40 0 0 {name=CF2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 10 0 1 {name=l122 lab=sink}
C {devices/lab_pin.sym} 1080 70 0 1 {name=l123 lab=vss}
C {devices/capa.sym} 360 -200 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l124 lab=out}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l125 lab=vss}
T {wire load estimate} 405 -222 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -480 0 0 {name=p126 lab=in}
C {devices/opin.sym} -400 -460 0 0 {name=p127 lab=out}
C {devices/ipin.sym} -400 -440 0 0 {name=p128 lab=ibias}
C {devices/iopin.sym} -400 -420 0 0 {name=p129 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p130 lab=vss}
