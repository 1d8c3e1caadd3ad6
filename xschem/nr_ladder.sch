v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=l1 lab=VDD}
C {devices/iopin.sym} -400 30 0 0 {name=l2 lab=VSS}
C {devices/ipin.sym} -400 60 0 0 {name=l3 lab=PD}
C {devices/ipin.sym} -400 -30 0 0 {name=l99 lab=FSEL}
C {devices/opin.sym} -400 90 0 0 {name=l4 lab=VH_R}
C {devices/opin.sym} -400 120 0 0 {name=l5 lab=VM_R}
C {devices/opin.sym} -400 150 0 0 {name=l6 lab=VL_R}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RD1 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=VSS}
T {dummy} 30 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l11 lab=s0_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l13 lab=s0_1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l14 lab=s0_2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l16 lab=s0_2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l17 lab=s0_3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=s0_3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=VH_R}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R5 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l22 lab=VH_R}
C {devices/lab_pin.sym} 0 180 0 0 {name=l23 lab=s1_1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 150 0 0 {name=R6 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 120 0 0 {name=l25 lab=s1_1}
C {devices/lab_pin.sym} 200 180 0 0 {name=l26 lab=s1_2}
C {devices/lab_pin.sym} 180 150 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 150 0 0 {name=R7 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 120 0 0 {name=l28 lab=s1_2}
C {devices/lab_pin.sym} 400 180 0 0 {name=l29 lab=s1_3}
C {devices/lab_pin.sym} 380 150 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 150 0 0 {name=R8 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 120 0 0 {name=l31 lab=s1_3}
C {devices/lab_pin.sym} 600 180 0 0 {name=l32 lab=VM_R}
C {devices/lab_pin.sym} 580 150 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R9 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l34 lab=VM_R}
C {devices/lab_pin.sym} 0 330 0 0 {name=l35 lab=s2_1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R10 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l37 lab=s2_1}
C {devices/lab_pin.sym} 200 330 0 0 {name=l38 lab=s2_2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R11 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l40 lab=s2_2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l41 lab=s2_3}
C {devices/lab_pin.sym} 380 300 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R12 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l43 lab=s2_3}
C {devices/lab_pin.sym} 600 330 0 0 {name=l44 lab=VL_R}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=R13 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 0 {name=l46 lab=VL_R}
C {devices/lab_pin.sym} 0 480 0 0 {name=l47 lab=s3_1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=R14 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 420 0 0 {name=l49 lab=s3_1}
C {devices/lab_pin.sym} 200 480 0 0 {name=l50 lab=s3_2}
C {devices/lab_pin.sym} 180 450 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=R15 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 420 0 0 {name=l52 lab=s3_2}
C {devices/lab_pin.sym} 400 480 0 0 {name=l53 lab=s3_3}
C {devices/lab_pin.sym} 380 450 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=R16 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 420 0 0 {name=l55 lab=s3_3}
C {devices/lab_pin.sym} 600 480 0 0 {name=l56 lab=foot}
C {devices/lab_pin.sym} 580 450 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=RD2 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 620 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 0 680 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -20 650 0 0 {name=l60 lab=VSS}
T {dummy} 30 620 0 0 0.2 0.2 {}
T {16 units 1/114.1, 37.5k each, 600k in all, 3 uA at 1.8 V} -100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MFOOT L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l61 lab=pdb}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l63 lab=foot}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l64 lab=VSS}
T {W/L 20/0.15, 37 ohm at ss_cold, VL_R ratio moves 0.02%} 1060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l65 lab=PD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l68 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNPD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 100 0 0 {name=l69 lab=PD}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l71 lab=pdb}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 1400 600 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l73 lab=VH_R}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l74 lab=VSS}
T {wire estimate} 1415 595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1550 600 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1550 570 0 0 {name=l75 lab=VM_R}
C {devices/lab_pin.sym} 1550 630 0 0 {name=l76 lab=VSS}
T {wire estimate} 1565 595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 600 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l77 lab=VL_R}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l78 lab=VSS}
T {wire estimate} 1715 595 0 0 0.2 0.2 {}
