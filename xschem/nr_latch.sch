v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=S}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=R}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=SWP_G}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=SWPD_G}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=SWN_G}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=SWND_G}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=CLK}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=CLKB}
T {SET-DOMINANT LATCH} -40 150 0 0 0.3 0.3 {}
T {S wins when both inputs are high, and PD forces Q = 1, the charge state} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MIRIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l12 lab=RB}
C {devices/lab_pin.sym} -20 260 0 0 {name=l13 lab=R}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 260 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MIRIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 1 {name=l16 lab=RB}
C {devices/lab_pin.sym} 240 260 0 0 {name=l17 lab=R}
C {devices/lab_pin.sym} 280 290 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 280 260 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MPS L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l20 lab=XS1}
C {devices/lab_pin.sym} 500 260 0 0 {name=l21 lab=S}
C {devices/lab_pin.sym} 540 230 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 540 260 0 1 {name=l23 lab=VDD}
T {QB = not(S or PD or Q and not R)} 480 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 260 0 0 {name=MPPD L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l24 lab=XS2}
C {devices/lab_pin.sym} 760 260 0 0 {name=l25 lab=PD}
C {devices/lab_pin.sym} 800 230 0 1 {name=l26 lab=XS1}
C {devices/lab_pin.sym} 800 260 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MPQ L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l28 lab=QB}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l29 lab=Q}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l30 lab=XS2}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=MPRB L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l32 lab=QB}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l33 lab=RB}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l34 lab=XS2}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l36 lab=QB}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l37 lab=S}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 260 0 0 {name=MNPD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 1 {name=l40 lab=QB}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l41 lab=PD}
C {devices/lab_pin.sym} 1840 290 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1840 260 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 260 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l44 lab=QB}
C {devices/lab_pin.sym} 2060 260 0 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l46 lab=XR}
C {devices/lab_pin.sym} 2100 260 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 260 0 0 {name=MNRB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 230 0 1 {name=l48 lab=XR}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l49 lab=RB}
C {devices/lab_pin.sym} 2360 290 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 2360 260 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 260 0 0 {name=MIQP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l52 lab=Q}
C {devices/lab_pin.sym} 2580 260 0 0 {name=l53 lab=QB}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 2620 260 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2860 260 0 0 {name=MIQN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 230 0 1 {name=l56 lab=Q}
C {devices/lab_pin.sym} 2840 260 0 0 {name=l57 lab=QB}
C {devices/lab_pin.sym} 2880 290 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2880 260 0 1 {name=l59 lab=VSS}
T {DELAY LINE} -40 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MID1P L=2.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l60 lab=QD1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} 20 490 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l63 lab=VDD}
T {L=2, 2.6 to 5.7 ns over corners} -40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MID1N L=2.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 1 {name=l64 lab=QD1}
C {devices/lab_pin.sym} 240 520 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 280 550 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 280 520 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=MID2P L=2.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 550 0 1 {name=l68 lab=QD}
C {devices/lab_pin.sym} 500 520 0 0 {name=l69 lab=QD1}
C {devices/lab_pin.sym} 540 490 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 540 520 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MID2N L=2.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 1 {name=l72 lab=QD}
C {devices/lab_pin.sym} 760 520 0 0 {name=l73 lab=QD1}
C {devices/lab_pin.sym} 800 550 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 800 520 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MIDBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l76 lab=QBD}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l77 lab=QD}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MIDBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 1 {name=l80 lab=QBD}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l81 lab=QD}
C {devices/lab_pin.sym} 1320 550 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1320 520 0 1 {name=l83 lab=VSS}
T {SWITCH DRIVE} -40 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPA1A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l84 lab=NA1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 20 750 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 20 780 0 1 {name=l87 lab=VDD}
T {AND: PMOS gates fall early, rise late} -40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=MPA1B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 1 {name=l88 lab=NA1}
C {devices/lab_pin.sym} 240 780 0 0 {name=l89 lab=QBD}
C {devices/lab_pin.sym} 280 750 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 280 780 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MNA1A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l92 lab=NA1}
C {devices/lab_pin.sym} 500 780 0 0 {name=l93 lab=QB}
C {devices/lab_pin.sym} 540 810 0 1 {name=l94 lab=XA1}
C {devices/lab_pin.sym} 540 780 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=MNA1B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 1 {name=l96 lab=XA1}
C {devices/lab_pin.sym} 760 780 0 0 {name=l97 lab=QBD}
C {devices/lab_pin.sym} 800 810 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 800 780 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=MIA1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l100 lab=SWP_G}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l101 lab=NA1}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=MIA1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l104 lab=SWP_G}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l105 lab=NA1}
C {devices/lab_pin.sym} 1320 810 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1320 780 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 780 0 0 {name=MPA2A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l108 lab=NA2}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l109 lab=Q}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l111 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 780 0 0 {name=MPA2B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 810 0 1 {name=l112 lab=NA2}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l113 lab=QD}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1840 780 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 780 0 0 {name=MNA2A L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l116 lab=NA2}
C {devices/lab_pin.sym} 2060 780 0 0 {name=l117 lab=Q}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l118 lab=XA2}
C {devices/lab_pin.sym} 2100 780 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 780 0 0 {name=MNA2B L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 750 0 1 {name=l120 lab=XA2}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l121 lab=QD}
C {devices/lab_pin.sym} 2360 810 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 2360 780 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 780 0 0 {name=MIA2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 810 0 1 {name=l124 lab=SWPD_G}
C {devices/lab_pin.sym} 2580 780 0 0 {name=l125 lab=NA2}
C {devices/lab_pin.sym} 2620 750 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 2620 780 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2860 780 0 0 {name=MIA2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 750 0 1 {name=l128 lab=SWPD_G}
C {devices/lab_pin.sym} 2840 780 0 0 {name=l129 lab=NA2}
C {devices/lab_pin.sym} 2880 810 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2880 780 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3120 780 0 0 {name=MPO1A L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 810 0 1 {name=l132 lab=XO1}
C {devices/lab_pin.sym} 3100 780 0 0 {name=l133 lab=QB}
C {devices/lab_pin.sym} 3140 750 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 3140 780 0 1 {name=l135 lab=VDD}
T {OR: NMOS gates rise early, fall late} 3080 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3380 780 0 0 {name=MPO1B L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 810 0 1 {name=l136 lab=NO1}
C {devices/lab_pin.sym} 3360 780 0 0 {name=l137 lab=QBD}
C {devices/lab_pin.sym} 3400 750 0 1 {name=l138 lab=XO1}
C {devices/lab_pin.sym} 3400 780 0 1 {name=l139 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3640 780 0 0 {name=MNO1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 750 0 1 {name=l140 lab=NO1}
C {devices/lab_pin.sym} 3620 780 0 0 {name=l141 lab=QB}
C {devices/lab_pin.sym} 3660 810 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 3660 780 0 1 {name=l143 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 780 0 0 {name=MNO1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 750 0 1 {name=l144 lab=NO1}
C {devices/lab_pin.sym} 3880 780 0 0 {name=l145 lab=QBD}
C {devices/lab_pin.sym} 3920 810 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 3920 780 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4160 780 0 0 {name=MIO1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 810 0 1 {name=l148 lab=SWN_G}
C {devices/lab_pin.sym} 4140 780 0 0 {name=l149 lab=NO1}
C {devices/lab_pin.sym} 4180 750 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 4180 780 0 1 {name=l151 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4420 780 0 0 {name=MIO1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4440 750 0 1 {name=l152 lab=SWN_G}
C {devices/lab_pin.sym} 4400 780 0 0 {name=l153 lab=NO1}
C {devices/lab_pin.sym} 4440 810 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 4440 780 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4680 780 0 0 {name=MPO2A L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4700 810 0 1 {name=l156 lab=XO2}
C {devices/lab_pin.sym} 4660 780 0 0 {name=l157 lab=Q}
C {devices/lab_pin.sym} 4700 750 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 4700 780 0 1 {name=l159 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4940 780 0 0 {name=MPO2B L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4960 810 0 1 {name=l160 lab=NO2}
C {devices/lab_pin.sym} 4920 780 0 0 {name=l161 lab=QD}
C {devices/lab_pin.sym} 4960 750 0 1 {name=l162 lab=XO2}
C {devices/lab_pin.sym} 4960 780 0 1 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 780 0 0 {name=MNO2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 750 0 1 {name=l164 lab=NO2}
C {devices/lab_pin.sym} 5180 780 0 0 {name=l165 lab=Q}
C {devices/lab_pin.sym} 5220 810 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 5220 780 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5460 780 0 0 {name=MNO2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5480 750 0 1 {name=l168 lab=NO2}
C {devices/lab_pin.sym} 5440 780 0 0 {name=l169 lab=QD}
C {devices/lab_pin.sym} 5480 810 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 5480 780 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5720 780 0 0 {name=MIO2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5740 810 0 1 {name=l172 lab=SWND_G}
C {devices/lab_pin.sym} 5700 780 0 0 {name=l173 lab=NO2}
C {devices/lab_pin.sym} 5740 750 0 1 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 5740 780 0 1 {name=l175 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5980 780 0 0 {name=MIO2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6000 750 0 1 {name=l176 lab=SWND_G}
C {devices/lab_pin.sym} 5960 780 0 0 {name=l177 lab=NO2}
C {devices/lab_pin.sym} 6000 810 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 6000 780 0 1 {name=l179 lab=VSS}
T {CLOCK OUTPUT} -40 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPCA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l180 lab=XC}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l181 lab=QB}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l183 lab=VDD}
T {CLK low in PD} -40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1040 0 0 {name=MPCB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l184 lab=N1}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l185 lab=PD}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l186 lab=XC}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l187 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MNCA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l188 lab=N1}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l189 lab=QB}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=MNCB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l192 lab=N1}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l193 lab=PD}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1040 0 0 {name=MICBP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l196 lab=CLKB}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l197 lab=N1}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l199 lab=VDD}
T {50 fF in 0.3 ns} 1000 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1040 0 0 {name=MICBN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1010 0 1 {name=l200 lab=CLKB}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l201 lab=N1}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1040 0 0 {name=MICSP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l204 lab=NB}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l205 lab=N1}
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=l207 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1040 0 0 {name=MICSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1010 0 1 {name=l208 lab=NB}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l209 lab=N1}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 1840 1040 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1040 0 0 {name=MICKP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l212 lab=CLK}
C {devices/lab_pin.sym} 2060 1040 0 0 {name=l213 lab=NB}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 2100 1040 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1040 0 0 {name=MICKN L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1010 0 1 {name=l216 lab=CLK}
C {devices/lab_pin.sym} 2320 1040 0 0 {name=l217 lab=NB}
C {devices/lab_pin.sym} 2360 1070 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2360 1040 0 1 {name=l219 lab=VSS}
T {WIRE LOAD} -40 1190 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1300 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l220 lab=QB}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l221 lab=VSS}
T {wire estimate} -40 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1300 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l222 lab=Q}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l223 lab=VSS}
T {wire estimate} 220 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1300 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 520 1270 0 1 {name=l224 lab=QD}
C {devices/lab_pin.sym} 520 1330 0 1 {name=l225 lab=VSS}
T {wire estimate} 480 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1300 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 780 1270 0 1 {name=l226 lab=QBD}
C {devices/lab_pin.sym} 780 1330 0 1 {name=l227 lab=VSS}
T {wire estimate} 740 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1300 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l228 lab=SWP_G}
C {devices/lab_pin.sym} 1040 1330 0 1 {name=l229 lab=VSS}
T {wire estimate} 1000 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1300 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l230 lab=SWPD_G}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l231 lab=VSS}
T {wire estimate} 1260 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1300 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1560 1270 0 1 {name=l232 lab=SWN_G}
C {devices/lab_pin.sym} 1560 1330 0 1 {name=l233 lab=VSS}
T {wire estimate} 1520 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 1300 0 0 {name=C8 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l234 lab=SWND_G}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l235 lab=VSS}
T {wire estimate} 1780 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 2080 1300 0 0 {name=C9 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2080 1270 0 1 {name=l236 lab=CLK}
C {devices/lab_pin.sym} 2080 1330 0 1 {name=l237 lab=VSS}
T {wire estimate} 2040 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 2340 1300 0 0 {name=C10 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2340 1270 0 1 {name=l238 lab=CLKB}
C {devices/lab_pin.sym} 2340 1330 0 1 {name=l239 lab=VSS}
T {wire estimate} 2300 1345 0 0 0.2 0.2 {}
