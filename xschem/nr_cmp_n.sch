v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=OUT}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=IBN}
T {BIAS AND POWER-DOWN} -40 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB L=4.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8 lab=IBN}
C {devices/lab_pin.sym} -20 260 0 0 {name=l9 lab=IBN}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l11 lab=VSS}
T {mirror unit, 1.14 uA} -40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MBOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l12 lab=IBN}
C {devices/lab_pin.sym} 240 260 0 0 {name=l13 lab=PD}
C {devices/lab_pin.sym} 280 290 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 260 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MPDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l16 lab=PDB}
C {devices/lab_pin.sym} 500 260 0 0 {name=l17 lab=PD}
C {devices/lab_pin.sym} 540 230 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 540 260 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l20 lab=PDB}
C {devices/lab_pin.sym} 760 260 0 0 {name=l21 lab=PD}
C {devices/lab_pin.sym} 800 290 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 800 260 0 1 {name=l23 lab=VSS}
T {TAIL} -40 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MT1 L=4.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l24 lab=TAIL}
C {devices/lab_pin.sym} -20 520 0 0 {name=l25 lab=IBN}
C {devices/lab_pin.sym} 20 550 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l27 lab=VSS}
T {6 units, 6.8 uA: delay within 15 ns and supply current within budget} -40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MT2 L=4.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l28 lab=TAIL}
C {devices/lab_pin.sym} 240 520 0 0 {name=l29 lab=IBN}
C {devices/lab_pin.sym} 280 550 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 280 520 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MT3 L=4.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l32 lab=TAIL}
C {devices/lab_pin.sym} 500 520 0 0 {name=l33 lab=IBN}
C {devices/lab_pin.sym} 540 550 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 540 520 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MT4 L=4.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l36 lab=TAIL}
C {devices/lab_pin.sym} 760 520 0 0 {name=l37 lab=IBN}
C {devices/lab_pin.sym} 800 550 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 800 520 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MT5 L=4.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l40 lab=TAIL}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l41 lab=IBN}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MT6 L=4.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l44 lab=TAIL}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l45 lab=IBN}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l47 lab=VSS}
T {INPUT PAIR} -40 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MINN L=1.0 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l56 lab=D1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l57 lab=INN}
C {devices/lab_pin.sym} 20 810 0 1 {name=l58 lab=TAIL}
C {devices/lab_pin.sym} 20 780 0 1 {name=l59 lab=VSS}
T {10 um2, weak inversion. A larger pair bends TRI near VH through its gate charge} -40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=MINP L=1.0 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 1 {name=l60 lab=O1}
C {devices/lab_pin.sym} 240 780 0 0 {name=l61 lab=INP}
C {devices/lab_pin.sym} 280 810 0 1 {name=l62 lab=TAIL}
C {devices/lab_pin.sym} 280 780 0 1 {name=l63 lab=VSS}
T {offset sigma about 1.4 mV from the area, well inside the amplitude limit} 220 825 0 0 0.2 0.2 {}
T {LOAD} -40 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=RD1 W=0.35 L=50.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l65 lab=SR1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l66 lab=VSS}
T {47k, 0.1 V at tt} -40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1040 0 0 {name=ML11 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l67 lab=D1}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l68 lab=D1}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l69 lab=SR1}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l70 lab=VDD}
T {degeneration cuts the load's share of offset by half} 220 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1040 0 0 {name=RD2 W=0.35 L=50.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l72 lab=SR2}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1040 0 0 {name=ML12 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l74 lab=D1}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l75 lab=D1}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l76 lab=SR2}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1040 1040 0 0 {name=RD3 W=0.35 L=50.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l79 lab=SR3}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1040 0 0 {name=ML21 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l81 lab=O1}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l82 lab=D1}
C {devices/lab_pin.sym} 1320 1010 0 1 {name=l83 lab=SR3}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1560 1040 0 0 {name=RD4 W=0.35 L=50.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1010 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1560 1070 0 1 {name=l86 lab=SR4}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1040 0 0 {name=ML22 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l88 lab=O1}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l89 lab=D1}
C {devices/lab_pin.sym} 1840 1010 0 1 {name=l90 lab=SR4}
C {devices/lab_pin.sym} 1840 1040 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2080 1040 0 0 {name=RCL W=0.35 L=200.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 1010 0 1 {name=l92 lab=O1}
C {devices/lab_pin.sym} 2080 1070 0 1 {name=l93 lab=D1}
C {devices/lab_pin.sym} 2060 1040 0 0 {name=l94 lab=VSS}
T {190k between O1 and D1} 2040 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1040 0 0 {name=MO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1070 0 1 {name=l95 lab=O1}
C {devices/lab_pin.sym} 2320 1040 0 0 {name=l96 lab=PDB}
C {devices/lab_pin.sym} 2360 1010 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2360 1040 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1040 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l99 lab=D1}
C {devices/lab_pin.sym} 2580 1040 0 0 {name=l100 lab=PDB}
C {devices/lab_pin.sym} 2620 1010 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2620 1040 0 1 {name=l102 lab=VDD}
T {RCL holds O1 within 0.85 V of D1 and sets a gain near 10, so O1 tracks the ramp a few ns behind instead of recovering from the rail} -40 1130 0 0 0.2 0.2 {}
T {SECOND STAGE} -40 1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MCS L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l103 lab=O2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l104 lab=O1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l106 lab=VDD}
T {8 uA at balance, drawn only around the trip} -40 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1300 0 0 {name=MR L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1330 0 1 {name=l107 lab=O3}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l108 lab=D1}
C {devices/lab_pin.sym} 280 1270 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 280 1300 0 1 {name=l110 lab=VDD}
T {replica of MCS on D1} 220 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=MD2 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1270 0 1 {name=l111 lab=O2}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l112 lab=O2}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=MN3 L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l115 lab=O3}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l116 lab=O2}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 800 1300 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1300 0 0 {name=MO3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l119 lab=O3}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l120 lab=PDB}
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l122 lab=VDD}
T {MCS drains into a diode, so O1 carries no Miller load. O3 compares the mirrored MCS current with MR and trips at O1 = D1 whatever the load geometry} -40 1390 0 0 0.2 0.2 {}
T {OUTPUT} -40 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MI1P L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l123 lab=O4}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l124 lab=O3}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l126 lab=VDD}
T {strong pull-up raises the threshold, O3 falls from VDD} -40 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1560 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1530 0 1 {name=l127 lab=O4}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l128 lab=O3}
C {devices/lab_pin.sym} 280 1590 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 280 1560 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 1560 0 0 {name=MI2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l131 lab=O5}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l132 lab=O4}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1560 0 0 {name=MI2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l135 lab=O5}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l136 lab=O4}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 800 1560 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1560 0 0 {name=MNP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l139 lab=X1}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l140 lab=PD}
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=l142 lab=VDD}
T {OUT low in PD} 1000 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1560 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1590 0 1 {name=l143 lab=OUT}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l144 lab=O5}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l145 lab=X1}
C {devices/lab_pin.sym} 1320 1560 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1560 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l147 lab=OUT}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l148 lab=O5}
C {devices/lab_pin.sym} 1580 1590 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1580 1560 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1560 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1530 0 1 {name=l151 lab=OUT}
C {devices/lab_pin.sym} 1800 1560 0 0 {name=l152 lab=PD}
C {devices/lab_pin.sym} 1840 1590 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1840 1560 0 1 {name=l154 lab=VSS}
T {WIRE LOAD} -40 1710 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1820 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l155 lab=D1}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l156 lab=VSS}
T {wire estimate} -40 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1820 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 260 1790 0 1 {name=l157 lab=O1}
C {devices/lab_pin.sym} 260 1850 0 1 {name=l158 lab=VSS}
T {wire estimate} 220 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1820 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 520 1790 0 1 {name=l159 lab=TAIL}
C {devices/lab_pin.sym} 520 1850 0 1 {name=l160 lab=VSS}
T {wire estimate} 480 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1820 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 780 1790 0 1 {name=l161 lab=O3}
C {devices/lab_pin.sym} 780 1850 0 1 {name=l162 lab=VSS}
T {wire estimate} 740 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1820 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1040 1790 0 1 {name=l163 lab=OUT}
C {devices/lab_pin.sym} 1040 1850 0 1 {name=l164 lab=VSS}
T {wire estimate} 1000 1865 0 0 0.2 0.2 {}
