v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 0 0 0 {name=l1 lab=VDD}
C {devices/iopin.sym} -700 30 0 0 {name=l2 lab=VSS}
C {devices/ipin.sym} -700 60 0 0 {name=l3 lab=PD}
C {devices/ipin.sym} -700 90 0 0 {name=l4 lab=INP}
C {devices/ipin.sym} -700 120 0 0 {name=l5 lab=INN}
C {devices/opin.sym} -700 150 0 0 {name=l6 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MBC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l7 lab=PD}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l10 lab=rtop}
C {sky130_fd_pr/res_high_po.sym} -400 -250 0 0 {name=RB1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -280 0 0 {name=l11 lab=rtop}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l12 lab=rb1}
C {devices/lab_pin.sym} -420 -250 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 -250 0 0 {name=RB2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l14 lab=rb1}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l15 lab=rb2}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -200 -250 0 0 {name=RB3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l17 lab=rb2}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l18 lab=rb3}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 -250 0 0 {name=RB4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -280 0 0 {name=l20 lab=rb3}
C {devices/lab_pin.sym} -100 -220 0 0 {name=l21 lab=rb4}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=RB5 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l23 lab=rb4}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l24 lab=rb5}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -250 0 0 {name=RB6 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l26 lab=rb5}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l28 lab=VSS}
T {bias leg 2.4M, 0.5 uA at tt} -400 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MNB L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 0 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} -380 0 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l31 lab=nb}
C {devices/lab_pin.sym} -380 30 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MNBPD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 0 0 0 {name=l33 lab=PD}
C {devices/lab_pin.sym} -180 0 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l35 lab=nb}
C {devices/lab_pin.sym} -180 30 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l37 lab=INP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 320 30 0 0 {name=l40 lab=s1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l41 lab=INN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 620 30 0 0 {name=l44 lab=s2}
T {LVT pair 8/4, 1 uA a side, tails 0.18 V above VDS,sat at ss_cold} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 430 100 0 0 {name=RS1 W=0.35 L=350 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 430 70 0 0 {name=l45 lab=s1}
C {devices/lab_pin.sym} 430 130 0 0 {name=l46 lab=smid}
C {devices/lab_pin.sym} 410 100 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 490 100 0 0 {name=RS2 W=0.35 L=350 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 490 70 0 0 {name=l48 lab=smid}
C {devices/lab_pin.sym} 490 130 0 0 {name=l49 lab=s2}
C {devices/lab_pin.sym} 470 100 0 0 {name=l50 lab=VSS}
T {2 x 350k between the sources carries no DC. It halves gm, which holds the loop crossover under a third of the NODE pole at code 255. More would slow start-up, because the slew is then 2 dV/(R Cc) with dV = VM_R - NODE} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MT1 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l51 lab=nb}
C {devices/lab_pin.sym} 320 300 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 320 270 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT2 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l55 lab=nb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 lab=s2}
C {devices/lab_pin.sym} 620 330 0 0 {name=l58 lab=VSS}
T {tails 8/8, 1 uA each} 300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP3 L=12 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l59 lab=y}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l62 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP1 L=12 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l63 lab=y}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l66 lab=y}
T {LVT loads 12/12, near the current density of MP2} 300 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MP2 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l67 lab=x}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l70 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN2 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l71 lab=nb}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l74 lab=VSS}
T {3.5 uA} 1060 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -50 0 0 {name=RZ W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l75 lab=x}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l76 lab=cz}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -50 0 0 {name=CC model=cap_mim_m3_1 W=58 L=58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l78 lab=cz}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l79 lab=OUT}
T {RZ 65k puts the zero in the left half-plane near the output pole} 1040 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 300 0 0 {name=MPPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 300 0 0 {name=l80 lab=PD}
C {devices/lab_pin.sym} -580 300 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -580 270 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} -580 330 0 0 {name=l83 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=MNPD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 400 0 0 {name=l84 lab=PD}
C {devices/lab_pin.sym} -580 400 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} -580 370 0 0 {name=l86 lab=pdb}
C {devices/lab_pin.sym} -580 430 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MXPD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l88 lab=pdb}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l91 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MOPD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l92 lab=pdb}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l95 lab=OUT}
C {devices/capa.sym} 1700 300 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l96 lab=x}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l97 lab=VSS}
T {wire estimate} 1715 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 300 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1850 270 0 0 {name=l98 lab=y}
C {devices/lab_pin.sym} 1850 330 0 0 {name=l99 lab=VSS}
T {wire estimate} 1865 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 300 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l100 lab=s1}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l101 lab=VSS}
T {wire estimate} 2015 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 300 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2150 270 0 0 {name=l102 lab=s2}
C {devices/lab_pin.sym} 2150 330 0 0 {name=l103 lab=VSS}
T {wire estimate} 2165 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 300 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l104 lab=smid}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l105 lab=VSS}
T {wire estimate} 2315 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2450 300 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2450 270 0 0 {name=l106 lab=nb}
C {devices/lab_pin.sym} 2450 330 0 0 {name=l107 lab=VSS}
T {wire estimate} 2465 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 300 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l108 lab=cz}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l109 lab=VSS}
T {wire estimate} 2615 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 300 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l110 lab=OUT}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l111 lab=VSS}
T {wire estimate} 2915 295 0 0 0.2 0.2 {}
