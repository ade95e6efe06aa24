v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_core.sch
Constant-gm beta multiplier with start-up
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=MP3 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=ps3}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l3 lab=pgate}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
T {2 x 2/2, L = 2 for matching} 45 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -360 0 0 {name=MP4 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -390 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -330 0 1 {name=l6 lab=ps4}
C {devices/lab_pin.sym} 340 -360 0 0 {name=l7 lab=pgate}
C {devices/lab_pin.sym} 380 -360 0 1 {name=l8 lab=vdd}
T {diode through its cascode} 405 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -360 0 0 {name=MP5 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -390 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l10 lab=ps5}
C {devices/lab_pin.sym} 700 -360 0 0 {name=l11 lab=pgate}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l12 lab=vdd}
T {output, 1:1} 765 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP3C L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l13 lab=ps3}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l14 lab=ncas}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l15 lab=pcas}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l16 lab=vdd}
T {cascode, holds VSD of MP3} 45 -222 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -200 0 0 {name=MP4C L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l17 lab=ps4}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l18 lab=pgate}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l19 lab=pcas}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l20 lab=vdd}
T {cascode} 405 -222 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -200 0 0 {name=MP5C L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l21 lab=ps5}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l22 lab=iout}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l23 lab=pcas}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l24 lab=vdd}
T {cascode} 765 -222 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -40 0 0 {name=RCN W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l25 lab=ncas}
C {devices/lab_pin.sym} 0 -10 0 1 {name=l26 lab=ngate}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l27 lab=vss}
T {about 60k, 0.14 V at tt} 45 -62 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 -40 0 0 {name=RCP W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -70 0 1 {name=l28 lab=pgate}
C {devices/lab_pin.sym} 360 -10 0 1 {name=l29 lab=pcas}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l30 lab=vss}
T {about 60k, 0.14 V at tt} 405 -62 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MN1C L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l31 lab=ngate}
C {devices/lab_pin.sym} -20 120 0 0 {name=l32 lab=ncas}
C {devices/lab_pin.sym} 20 150 0 1 {name=l33 lab=nd1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l34 lab=vss}
T {cascode} 45 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=nd1}
C {devices/lab_pin.sym} -20 280 0 0 {name=l36 lab=ngate}
C {devices/lab_pin.sym} 20 310 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 20 280 0 1 {name=l38 lab=vss}
T {reference device, 4/1} 45 258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 120 0 0 {name=MN2C L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 90 0 1 {name=l39 lab=pcas}
C {devices/lab_pin.sym} 340 120 0 0 {name=l40 lab=ncas}
C {devices/lab_pin.sym} 380 150 0 1 {name=l41 lab=nd2}
C {devices/lab_pin.sym} 380 120 0 1 {name=l42 lab=vss}
T {cascode, 4 x MN1C} 405 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 280 0 0 {name=MN2_1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 250 0 1 {name=l43 lab=nd2}
C {devices/lab_pin.sym} 340 280 0 0 {name=l44 lab=ngate}
C {devices/lab_pin.sym} 380 310 0 1 {name=l45 lab=nr}
C {devices/lab_pin.sym} 380 280 0 1 {name=l46 lab=vss}
T {K = 4, copies of MN1} 405 258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 280 0 0 {name=MN2_2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 250 0 1 {name=l47 lab=nd2}
C {devices/lab_pin.sym} 460 280 0 0 {name=l48 lab=ngate}
C {devices/lab_pin.sym} 500 310 0 1 {name=l49 lab=nr}
C {devices/lab_pin.sym} 500 280 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 280 0 0 {name=MN2_3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 1 {name=l51 lab=nd2}
C {devices/lab_pin.sym} 580 280 0 0 {name=l52 lab=ngate}
C {devices/lab_pin.sym} 620 310 0 1 {name=l53 lab=nr}
C {devices/lab_pin.sym} 620 280 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 280 0 0 {name=MN2_4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 250 0 1 {name=l55 lab=nd2}
C {devices/lab_pin.sym} 700 280 0 0 {name=l56 lab=ngate}
C {devices/lab_pin.sym} 740 310 0 1 {name=l57 lab=nr}
C {devices/lab_pin.sym} 740 280 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 440 0 0 {name=R1 W=1 L=74 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 410 0 1 {name=l59 lab=nr}
C {devices/lab_pin.sym} 360 470 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 340 440 0 0 {name=l61 lab=vss}
T {about 24k, sets gm = 1/R} 405 418 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -360 0 0 {name=MPS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -390 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l63 lab=kick}
C {devices/lab_pin.sym} 1060 -360 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1100 -360 0 1 {name=l65 lab=vdd}
T {weak pull-up, under 1 uA} 1125 -382 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 120 0 0 {name=MNS2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 90 0 1 {name=l66 lab=kick}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l67 lab=ngate}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l69 lab=vss}
T {clears kick once running} 1125 98 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 280 0 0 {name=MNS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l70 lab=pgate}
C {devices/lab_pin.sym} 1060 280 0 0 {name=l71 lab=kick}
C {devices/lab_pin.sym} 1100 310 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l73 lab=vss}
T {pulls pgate low at zero current} 1125 258 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 -200 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 -230 0 1 {name=l74 lab=pgate}
C {devices/lab_pin.sym} 1440 -170 0 1 {name=l75 lab=vss}
T {wire load estimate} 1485 -222 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 120 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 90 0 1 {name=l76 lab=ngate}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l77 lab=vss}
T {wire load estimate} 1485 98 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 440 0 0 {name=CW3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 410 0 1 {name=l78 lab=iout}
C {devices/lab_pin.sym} 1440 470 0 1 {name=l79 lab=vss}
T {wire load estimate} 1485 418 0 0 0.2 0.2 {}
C {devices/opin.sym} -400 -480 0 0 {name=p80 lab=iout}
C {devices/iopin.sym} -400 -460 0 0 {name=p81 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p82 lab=vss}
