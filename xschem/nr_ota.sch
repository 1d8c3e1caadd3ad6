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
T {Gate area on nb is held near 200 um2, because the 0.5 uA leg charges it at wake-up} -400 60 0 0 0.2 0.2 {}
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
T {LVT pair 8/4 in weak inversion, 0.3 uA a side at tt} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 430 100 0 0 {name=RS1 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 430 70 0 0 {name=l45 lab=s1}
C {devices/lab_pin.sym} 430 130 0 0 {name=l46 lab=smid}
C {devices/lab_pin.sym} 410 100 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 490 100 0 0 {name=RS2 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 490 70 0 0 {name=l48 lab=smid}
C {devices/lab_pin.sym} 490 130 0 0 {name=l49 lab=s2}
C {devices/lab_pin.sym} 470 100 0 0 {name=l50 lab=VSS}
T {2 x 223k lower the pair's gm to hold the loop crossover near 300 kHz. The tail current crosses them (67 mV at tt) and still leaves the tails 0.17 V above VDS,sat at ss_cold} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MT1 L=8 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l51 lab=nb}
C {devices/lab_pin.sym} 320 300 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 320 270 0 0 {name=l53 lab=smid}
C {devices/lab_pin.sym} 320 330 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT2 L=8 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l55 lab=nb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 lab=smid}
C {devices/lab_pin.sym} 620 330 0 0 {name=l58 lab=VSS}
T {Both tails sit at smid, where their noise is common mode and the mirror load cancels it} 300 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MA1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 600 0 0 {name=l59 lab=INN}
C {devices/lab_pin.sym} 320 600 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 320 570 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} 320 630 0 0 {name=l62 lab=sa1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 600 0 0 {name=MA2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 430 600 0 0 {name=l63 lab=INP}
C {devices/lab_pin.sym} 470 600 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 470 570 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 470 630 0 0 {name=l66 lab=sa1}
C {sky130_fd_pr/nfet_01v8.sym} 375 750 0 0 {name=MTA1 L=4 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 355 750 0 0 {name=l67 lab=nb}
C {devices/lab_pin.sym} 395 750 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 395 720 0 0 {name=l69 lab=sa1}
C {devices/lab_pin.sym} 395 780 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MA3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 600 0 0 {name=l71 lab=INP}
C {devices/lab_pin.sym} 720 600 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 720 570 0 0 {name=l73 lab=x}
C {devices/lab_pin.sym} 720 630 0 0 {name=l74 lab=sa2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 600 0 0 {name=MA4 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 830 600 0 0 {name=l75 lab=INN}
C {devices/lab_pin.sym} 870 600 0 0 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 870 570 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 870 630 0 0 {name=l78 lab=sa2}
C {sky130_fd_pr/nfet_01v8.sym} 775 750 0 0 {name=MTA2 L=4 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 755 750 0 0 {name=l79 lab=nb}
C {devices/lab_pin.sym} 795 750 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 795 720 0 0 {name=l81 lab=sa2}
C {devices/lab_pin.sym} 795 780 0 0 {name=l82 lab=VSS}
T {Slew pairs, 1.2 uA tails. Each 1/1 device carries 3% of its tail at balance and most of it once the inputs are 0.15 V apart, as at wake-up} 300 820 0 0 0.2 0.2 {}
T {Both pairs are needed because their balance currents must cancel between x and y} 300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP3 L=12 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l83 lab=y}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l86 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP1 L=12 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l87 lab=y}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l90 lab=y}
T {LVT loads 12/12, VSG within 80 mV of MP2's, which holds the systematic offset under 0.7 mV} 300 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MP2 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l91 lab=x}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l94 lab=OUT}
T {MP2 40/2 in weak inversion for a high output pole} 1060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN2 L=1 W=84 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l95 lab=nb}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l98 lab=sn2}
C {sky130_fd_pr/res_high_po.sym} 1100 420 0 0 {name=RN2 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l99 lab=sn2}
C {devices/lab_pin.sym} 1100 450 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l101 lab=VSS}
T {3.5 uA at tt. RN2 (22k) lowers MN2's gm threefold, and with it the bias line noise at OUT} 1060 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -50 0 0 {name=RZ W=1 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l102 lab=x}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l103 lab=cz}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -50 0 0 {name=CC model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l105 lab=cz}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l106 lab=OUT}
T {CC 80 x 80 (12.8 pF) scales with the pair's gm, which sets the input noise} 1040 -110 0 0 0.2 0.2 {}
T {RZ 39k puts a left-half-plane zero near 600 kHz} 1040 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 300 0 0 {name=MPPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 300 0 0 {name=l107 lab=PD}
C {devices/lab_pin.sym} -580 300 0 0 {name=l108 lab=VDD}
C {devices/lab_pin.sym} -580 270 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} -580 330 0 0 {name=l110 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} -600 400 0 0 {name=MNPD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 400 0 0 {name=l111 lab=PD}
C {devices/lab_pin.sym} -580 400 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} -580 370 0 0 {name=l113 lab=pdb}
C {devices/lab_pin.sym} -580 430 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MXPD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l115 lab=pdb}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l118 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MOPD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l119 lab=pdb}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l122 lab=OUT}
C {devices/capa.sym} 1700 300 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l123 lab=x}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l124 lab=VSS}
T {wire estimate} 1715 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 300 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1850 270 0 0 {name=l125 lab=y}
C {devices/lab_pin.sym} 1850 330 0 0 {name=l126 lab=VSS}
T {wire estimate} 1865 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 300 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l127 lab=s1}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l128 lab=VSS}
T {wire estimate} 2015 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 300 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2150 270 0 0 {name=l129 lab=s2}
C {devices/lab_pin.sym} 2150 330 0 0 {name=l130 lab=VSS}
T {wire estimate} 2165 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 300 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l131 lab=smid}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l132 lab=VSS}
T {wire estimate} 2315 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2450 300 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2450 270 0 0 {name=l133 lab=nb}
C {devices/lab_pin.sym} 2450 330 0 0 {name=l134 lab=VSS}
T {wire estimate} 2465 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 300 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l135 lab=cz}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l136 lab=VSS}
T {wire estimate} 2615 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2750 300 0 0 {name=CW8 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2750 270 0 0 {name=l137 lab=OUT}
C {devices/lab_pin.sym} 2750 330 0 0 {name=l138 lab=VSS}
T {wire estimate} 2765 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 300 0 0 {name=CW9 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l139 lab=sa1}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l140 lab=VSS}
T {wire estimate} 2915 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 3050 300 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3050 270 0 0 {name=l141 lab=sa2}
C {devices/lab_pin.sym} 3050 330 0 0 {name=l142 lab=VSS}
T {wire estimate} 3065 295 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 300 0 0 {name=CW11 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3200 270 0 0 {name=l143 lab=sn2}
C {devices/lab_pin.sym} 3200 330 0 0 {name=l144 lab=VSS}
T {wire estimate} 3215 295 0 0 0.2 0.2 {}
