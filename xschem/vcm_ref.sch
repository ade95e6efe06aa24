v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vcm_ref.sch
Resistive VCM reference at 0.55 VDD
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=top1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {equal units, 11 of 20 below vcm} 45 -22 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l4 lab=top1}
C {devices/lab_pin.sym} 200 30 0 1 {name=l5 lab=top2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l7 lab=top2}
C {devices/lab_pin.sym} 400 30 0 1 {name=l8 lab=top3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l10 lab=top3}
C {devices/lab_pin.sym} 600 30 0 1 {name=l11 lab=top4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 lab=top4}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 lab=top5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l16 lab=top5}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l17 lab=top6}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R7 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l19 lab=top6}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l20 lab=top7}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R8 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l22 lab=top7}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l23 lab=top8}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R9 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l25 lab=top8}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l26 lab=vcm}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R10 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l28 lab=vcm}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l29 lab=bottom1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R11 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l31 lab=bottom1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l32 lab=bottom2}
C {devices/lab_pin.sym} -20 160 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=R12 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l34 lab=bottom2}
C {devices/lab_pin.sym} 200 190 0 1 {name=l35 lab=bottom3}
C {devices/lab_pin.sym} 180 160 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 160 0 0 {name=R13 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 130 0 1 {name=l37 lab=bottom3}
C {devices/lab_pin.sym} 400 190 0 1 {name=l38 lab=bottom4}
C {devices/lab_pin.sym} 380 160 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=R14 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 130 0 1 {name=l40 lab=bottom4}
C {devices/lab_pin.sym} 600 190 0 1 {name=l41 lab=bottom5}
C {devices/lab_pin.sym} 580 160 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 160 0 0 {name=R15 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 130 0 1 {name=l43 lab=bottom5}
C {devices/lab_pin.sym} 800 190 0 1 {name=l44 lab=bottom6}
C {devices/lab_pin.sym} 780 160 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 160 0 0 {name=R16 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l46 lab=bottom6}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l47 lab=bottom7}
C {devices/lab_pin.sym} 980 160 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 160 0 0 {name=R17 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l49 lab=bottom7}
C {devices/lab_pin.sym} 1200 190 0 1 {name=l50 lab=bottom8}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=R18 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l52 lab=bottom8}
C {devices/lab_pin.sym} 1400 190 0 1 {name=l53 lab=bottom9}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 160 0 0 {name=R19 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l55 lab=bottom9}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l56 lab=bottom10}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 160 0 0 {name=R20 W=1 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l58 lab=bottom10}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 0 510 0 1 {name=l62 lab=vss}
T {50 pF in all} 45 458 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 450 0 1 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 200 510 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 450 0 1 {name=l65 lab=vcm}
C {devices/lab_pin.sym} 400 510 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 450 0 1 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 600 510 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 480 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l69 lab=vcm}
C {devices/lab_pin.sym} 800 510 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=C6 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C7 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l73 lab=vcm}
C {devices/lab_pin.sym} 1200 510 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 480 0 0 {name=C8 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 450 0 1 {name=l75 lab=vcm}
C {devices/lab_pin.sym} 1400 510 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 480 0 0 {name=C9 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 450 0 1 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 1600 510 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=C10 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l79 lab=vcm}
C {devices/lab_pin.sym} 1800 510 0 1 {name=l80 lab=vss}
C {devices/opin.sym} -400 -480 0 0 {name=p81 lab=vcm}
C {devices/iopin.sym} -400 -460 0 0 {name=p82 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p83 lab=vss}
