v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ota_diso.sch
Linearised differential-input, single-output OTA
----------------------------------------------------------------} -1150 -1000 0 0 0.3 0.3 {}
T {Bias and cascode references} -1150 -760 0 0 0.25 0.25 {}
T {Low-voltage cascode mirror} -350 -760 0 0 0.25 0.25 {}
T {Cross-coupled input pairs and tails} -350 20 0 0 0.25 0.25 {}
T {Cw1 and Cw2 are wire load estimates} 450 -220 0 0 0.2 0.2 {}
T {MCB sits on the pair A source node, so the
NMOS cascodes follow VCM across the supply range} -1150 -50 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1100 -880 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1100 -860 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -1050 -840 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -1100 -820 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -1100 -800 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -1100 -780 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -620 0 0 {name=MPT L=8 W=0.77 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -650 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -820 -620 0 0 {name=l2 lab=vcp}
C {devices/lab_pin.sym} -780 -590 0 1 {name=l3 lab=vx}
C {devices/lab_pin.sym} -780 -620 0 1 {name=l4 lab=vdd}
T {triode, sets mirror VSD} -860 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -380 0 0 {name=MPB L=1 W=0.77 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -410 0 1 {name=l5 lab=vx}
C {devices/lab_pin.sym} -820 -380 0 0 {name=l6 lab=vcp}
C {devices/lab_pin.sym} -780 -350 0 1 {name=l7 lab=vcp}
C {devices/lab_pin.sym} -780 -380 0 1 {name=l8 lab=vdd}
T {MQ current density} -860 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 -620 0 0 {name=MPU L=8 W=0.77 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -530 -650 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -570 -620 0 0 {name=l10 lab=vcp}
C {devices/lab_pin.sym} -530 -590 0 1 {name=l11 lab=vy}
C {devices/lab_pin.sym} -530 -620 0 1 {name=l12 lab=vdd}
T {copy of MPT} -610 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 -380 0 0 {name=MPC L=1 W=0.77 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -530 -410 0 1 {name=l13 lab=vy}
C {devices/lab_pin.sym} -570 -380 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} -530 -350 0 1 {name=l15 lab=vcn}
C {devices/lab_pin.sym} -530 -380 0 1 {name=l16 lab=vdd}
T {copy of MPB} -610 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -130 0 0 {name=MCB L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -160 0 1 {name=l17 lab=vcn}
C {devices/lab_pin.sym} -820 -130 0 0 {name=l18 lab=vcn}
C {devices/lab_pin.sym} -780 -100 0 1 {name=l19 lab=sa}
C {devices/lab_pin.sym} -780 -130 0 1 {name=l20 lab=vss}
T {long, about 0.25 V input VDS} -860 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 400 0 0 {name=MB L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 1 {name=l21 lab=ibias}
C {devices/lab_pin.sym} -820 400 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} -780 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -780 400 0 1 {name=l24 lab=vss}
T {half tail unit, tail = 26 ibias} -860 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -550 400 0 0 {name=MN2 L=2 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -530 370 0 1 {name=l25 lab=vcp}
C {devices/lab_pin.sym} -570 400 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} -530 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -530 400 0 1 {name=l28 lab=vss}
T {quarter unit} -610 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -620 0 0 {name=MPL L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -650 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -220 -620 0 0 {name=l30 lab=dl}
C {devices/lab_pin.sym} -180 -590 0 1 {name=l31 lab=pl}
C {devices/lab_pin.sym} -180 -620 0 1 {name=l32 lab=vdd}
T {short for a fast mirror pole} -260 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -620 0 0 {name=MPR L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l34 lab=dl}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l35 lab=pr}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -380 0 0 {name=MQL L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -410 0 1 {name=l37 lab=pl}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l39 lab=dl}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l40 lab=vdd}
T {L = 1 sets Rz near 3 MOhm} -260 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=MQR L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l41 lab=pr}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -130 0 0 {name=MCL L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l45 lab=dl}
C {devices/lab_pin.sym} -220 -130 0 0 {name=l46 lab=vcn}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l47 lab=nl}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l48 lab=vss}
T {gm/ID 15} -260 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -130 0 0 {name=MCR L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l50 lab=vcn}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l51 lab=nr}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 150 0 0 {name=MA1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 120 0 1 {name=l53 lab=nl}
C {devices/lab_pin.sym} -320 150 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} -280 180 0 1 {name=l55 lab=sa}
C {devices/lab_pin.sym} -280 150 0 1 {name=l56 lab=vss}
T {pair A, gm/ID 12} -360 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MA2 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l57 lab=nr}
C {devices/lab_pin.sym} -20 150 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 20 180 0 1 {name=l59 lab=sa}
C {devices/lab_pin.sym} 20 150 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=MB1 L=1 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l61 lab=nr}
C {devices/lab_pin.sym} 280 150 0 0 {name=l62 lab=inp}
C {devices/lab_pin.sym} 320 180 0 1 {name=l63 lab=sb}
C {devices/lab_pin.sym} 320 150 0 1 {name=l64 lab=vss}
T {pair B, weak inversion, cancels third order} 240 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=MB2 L=1 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l65 lab=nl}
C {devices/lab_pin.sym} 580 150 0 0 {name=l66 lab=inn}
C {devices/lab_pin.sym} 620 180 0 1 {name=l67 lab=sb}
C {devices/lab_pin.sym} 620 150 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 400 0 0 {name=MTA L=2 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 1 {name=l69 lab=sa}
C {devices/lab_pin.sym} -220 400 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} -180 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -180 400 0 1 {name=l72 lab=vss}
T {12 units, 0.2 V headroom at slow} -260 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MTB L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l73 lab=sb}
C {devices/lab_pin.sym} 280 400 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 320 430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l76 lab=vss}
T {1 unit, tail ratio 12:1} 240 445 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 -130 0 0 {name=Cw1 m=1 value=10f}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l77 lab=out}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l78 lab=vss}
C {devices/capa.sym} 700 -130 0 0 {name=Cw2 m=1 value=5f}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l79 lab=dl}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l80 lab=vss}
