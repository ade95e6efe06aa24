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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MB_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {bias diode, copies of 4/1} 45 18 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 40 0 0 {name=MB_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 10 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 100 40 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 140 70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 140 40 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MS_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {sink, 3.5 x ibias} 45 178 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 200 0 0 {name=MS_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 100 200 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 140 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 140 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=MS_3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 220 200 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 260 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 260 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 200 0 0 {name=MS_4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 340 200 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 380 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 380 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 200 0 0 {name=MS_5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 460 200 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 500 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 500 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MS_6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MS_7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 700 200 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 740 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 740 200 0 1 {name=l40 lab=vss}
C {devices/capa.sym} 360 -200 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l42 lab=vss}
T {wire load estimate} 405 -222 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -480 0 0 {name=p43 lab=in}
C {devices/opin.sym} -400 -460 0 0 {name=p44 lab=out}
C {devices/ipin.sym} -400 -440 0 0 {name=p45 lab=ibias}
C {devices/iopin.sym} -400 -420 0 0 {name=p46 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p47 lab=vss}
