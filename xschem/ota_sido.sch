v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ota_sido.sch
Linearised single-input, differential-output OTA
----------------------------------------------------------------} -1150 -1000 0 0 0.3 0.3 {}
T {Bias and cascode references} -1150 -760 0 0 0.25 0.25 {}
T {Half P drives outp = +gm (in - ref)} -350 -760 0 0 0.25 0.25 {}
T {Half N drives outn = -gm (in - ref)} 1250 -760 0 0 0.25 0.25 {}
T {Cw1 and Cw2 are wire load estimates} 450 -260 0 0 0.2 0.2 {}
T {Each half injects its own MCB current, so both
tails lose the same share and the halves stay matched} -1150 -50 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1100 -900 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -1100 -880 0 0 {name=p2 lab=ref}
C {devices/opin.sym} -1050 -860 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -1050 -840 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1100 -820 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -1100 -800 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -1100 -780 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -620 0 0 {name=MPT L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -650 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -820 -620 0 0 {name=l2 lab=vcp}
C {devices/lab_pin.sym} -780 -590 0 1 {name=l3 lab=vx}
C {devices/lab_pin.sym} -780 -620 0 1 {name=l4 lab=vdd}
T {triode, sets mirror VSD} -860 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -380 0 0 {name=MPB L=1.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -410 0 1 {name=l5 lab=vx}
C {devices/lab_pin.sym} -820 -380 0 0 {name=l6 lab=vcp}
C {devices/lab_pin.sym} -780 -350 0 1 {name=l7 lab=vcp}
C {devices/lab_pin.sym} -780 -380 0 1 {name=l8 lab=vdd}
T {MQ current density} -860 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 400 0 0 {name=MB L=2 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} -820 400 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} -780 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -780 400 0 1 {name=l12 lab=vss}
T {half tail unit, tail = 26 ibias} -860 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -550 400 0 0 {name=MN2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -530 370 0 1 {name=l13 lab=vcp}
C {devices/lab_pin.sym} -570 400 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} -530 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -530 400 0 1 {name=l16 lab=vss}
T {minimum width, 0.28 unit} -610 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 -620 0 0 {name=MPUP L=6 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -530 -650 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -570 -620 0 0 {name=l18 lab=vcp}
C {devices/lab_pin.sym} -530 -590 0 1 {name=l19 lab=vyp}
C {devices/lab_pin.sym} -530 -620 0 1 {name=l20 lab=vdd}
T {twice MPT} -610 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 -380 0 0 {name=MPCP L=1.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -530 -410 0 1 {name=l21 lab=vyp}
C {devices/lab_pin.sym} -570 -380 0 0 {name=l22 lab=vcp}
C {devices/lab_pin.sym} -530 -350 0 1 {name=l23 lab=vcn}
C {devices/lab_pin.sym} -530 -380 0 1 {name=l24 lab=vdd}
T {twice MPB} -610 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -130 0 0 {name=MCBP L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -780 -160 0 1 {name=l25 lab=vcn}
C {devices/lab_pin.sym} -820 -130 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} -780 -100 0 1 {name=l27 lab=sap}
C {devices/lab_pin.sym} -780 -130 0 1 {name=l28 lab=vss}
T {long, about 0.25 V input VDS} -860 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -620 0 0 {name=MPLP L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -650 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -220 -620 0 0 {name=l30 lab=dlp}
C {devices/lab_pin.sym} -180 -590 0 1 {name=l31 lab=plp}
C {devices/lab_pin.sym} -180 -620 0 1 {name=l32 lab=vdd}
T {short for a fast mirror pole} -260 -570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -620 0 0 {name=MPRP L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 -620 0 0 {name=l34 lab=dlp}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l35 lab=prp}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -380 0 0 {name=MQLP L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -410 0 1 {name=l37 lab=plp}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l39 lab=dlp}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l40 lab=vdd}
T {cascode, several MOhm at outp} -260 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=MQRP L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l41 lab=prp}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -130 0 0 {name=MCLP L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l45 lab=dlp}
C {devices/lab_pin.sym} -220 -130 0 0 {name=l46 lab=vcn}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l47 lab=nlp}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l48 lab=vss}
T {gm/ID 15} -260 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -130 0 0 {name=MCRP L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l50 lab=vcn}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l51 lab=nrp}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 150 0 0 {name=MA1P L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 120 0 1 {name=l53 lab=nlp}
C {devices/lab_pin.sym} -320 150 0 0 {name=l54 lab=in}
C {devices/lab_pin.sym} -280 180 0 1 {name=l55 lab=sap}
C {devices/lab_pin.sym} -280 150 0 1 {name=l56 lab=vss}
T {pair A, gm/ID 12} -360 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MA2P L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l57 lab=nrp}
C {devices/lab_pin.sym} -20 150 0 0 {name=l58 lab=ref}
C {devices/lab_pin.sym} 20 180 0 1 {name=l59 lab=sap}
C {devices/lab_pin.sym} 20 150 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=MB1P L=1 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l61 lab=nrp}
C {devices/lab_pin.sym} 280 150 0 0 {name=l62 lab=in}
C {devices/lab_pin.sym} 320 180 0 1 {name=l63 lab=sbp}
C {devices/lab_pin.sym} 320 150 0 1 {name=l64 lab=vss}
T {pair B, weak inversion, cancels third order} 240 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=MB2P L=1 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l65 lab=nlp}
C {devices/lab_pin.sym} 580 150 0 0 {name=l66 lab=ref}
C {devices/lab_pin.sym} 620 180 0 1 {name=l67 lab=sbp}
C {devices/lab_pin.sym} 620 150 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 400 0 0 {name=MTAP L=2 W=18 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 1 {name=l69 lab=sap}
C {devices/lab_pin.sym} -220 400 0 0 {name=l70 lab=ibias}
C {devices/lab_pin.sym} -180 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -180 400 0 1 {name=l72 lab=vss}
T {12 units, 0.2 V headroom at slow} -260 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MTBP L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l73 lab=sbp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l74 lab=ibias}
C {devices/lab_pin.sym} 320 430 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l76 lab=vss}
T {1 unit, tail ratio 12:1} 240 445 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 -130 0 0 {name=Cw1 m=1 value=10f}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -620 0 0 {name=MPUN L=6 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 -650 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1030 -620 0 0 {name=l118 lab=vcp}
C {devices/lab_pin.sym} 1070 -590 0 1 {name=l119 lab=vyn}
C {devices/lab_pin.sym} 1070 -620 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -380 0 0 {name=MPCN L=1.8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 -410 0 1 {name=l121 lab=vyn}
C {devices/lab_pin.sym} 1030 -380 0 0 {name=l122 lab=vcp}
C {devices/lab_pin.sym} 1070 -350 0 1 {name=l123 lab=vcn}
C {devices/lab_pin.sym} 1070 -380 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -130 0 0 {name=MCBN L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 -160 0 1 {name=l125 lab=vcn}
C {devices/lab_pin.sym} 1030 -130 0 0 {name=l126 lab=vcn}
C {devices/lab_pin.sym} 1070 -100 0 1 {name=l127 lab=san}
C {devices/lab_pin.sym} 1070 -130 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -620 0 0 {name=MPLN L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1380 -620 0 0 {name=l130 lab=dln}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l131 lab=pln}
C {devices/lab_pin.sym} 1420 -620 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -620 0 0 {name=MPRN L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -650 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1780 -620 0 0 {name=l134 lab=dln}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l135 lab=prn}
C {devices/lab_pin.sym} 1820 -620 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -380 0 0 {name=MQLN L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l137 lab=pln}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l138 lab=vcp}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l139 lab=dln}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -380 0 0 {name=MQRN L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l141 lab=prn}
C {devices/lab_pin.sym} 1780 -380 0 0 {name=l142 lab=vcp}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l143 lab=outn}
C {devices/lab_pin.sym} 1820 -380 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -130 0 0 {name=MCLN L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=l145 lab=dln}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=l146 lab=vcn}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l147 lab=nln}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -130 0 0 {name=MCRN L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l149 lab=outn}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l150 lab=vcn}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l151 lab=nrn}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 150 0 0 {name=MA1N L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l153 lab=nln}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l154 lab=ref}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l155 lab=san}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 150 0 0 {name=MA2N L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l157 lab=nrn}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l158 lab=in}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l159 lab=san}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 150 0 0 {name=MB1N L=1 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l161 lab=nrn}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l162 lab=ref}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l163 lab=sbn}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 150 0 0 {name=MB2N L=1 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l165 lab=nln}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l166 lab=in}
C {devices/lab_pin.sym} 2220 180 0 1 {name=l167 lab=sbn}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MTAN L=2 W=18 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l169 lab=san}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l170 lab=ibias}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 400 0 0 {name=MTBN L=2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l173 lab=sbn}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l174 lab=ibias}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l176 lab=vss}
C {devices/capa.sym} 2100 -130 0 0 {name=Cw2 m=1 value=10f}
C {devices/lab_pin.sym} 2100 -160 0 1 {name=l177 lab=outn}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l178 lab=vss}
