v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=MPA1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 lab=DA}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=DA}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 110 -250 0 0 {name=MPA2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 130 -280 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 130 -220 0 1 {name=l6 lab=DA}
C {devices/lab_pin.sym} 90 -250 0 0 {name=l7 lab=DA}
C {devices/lab_pin.sym} 130 -250 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -250 0 0 {name=MPA3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 -280 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 240 -220 0 1 {name=l10 lab=DA}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l11 lab=DA}
C {devices/lab_pin.sym} 240 -250 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 330 -250 0 0 {name=MPA4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 350 -280 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 350 -220 0 1 {name=l14 lab=DA}
C {devices/lab_pin.sym} 310 -250 0 0 {name=l15 lab=DA}
C {devices/lab_pin.sym} 350 -250 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=MPB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l18 lab=X}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l19 lab=DA}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 610 -250 0 0 {name=MPB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 630 -280 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 630 -220 0 1 {name=l22 lab=X}
C {devices/lab_pin.sym} 590 -250 0 0 {name=l23 lab=DA}
C {devices/lab_pin.sym} 630 -250 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -250 0 0 {name=MPB3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -280 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l26 lab=X}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l27 lab=DA}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 890 -250 0 0 {name=MPC1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 910 -280 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 910 -220 0 1 {name=l30 lab=X}
C {devices/lab_pin.sym} 870 -250 0 0 {name=l31 lab=X}
C {devices/lab_pin.sym} 910 -250 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -250 0 0 {name=MPO1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 -280 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1080 -220 0 1 {name=l34 lab=OUT}
C {devices/lab_pin.sym} 1040 -250 0 0 {name=l35 lab=X}
C {devices/lab_pin.sym} 1080 -250 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1170 -250 0 0 {name=MPO2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1190 -280 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1190 -220 0 1 {name=l38 lab=OUT}
C {devices/lab_pin.sym} 1150 -250 0 0 {name=l39 lab=X}
C {devices/lab_pin.sym} 1190 -250 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -250 0 0 {name=MPO3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -280 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1300 -220 0 1 {name=l42 lab=OUT}
C {devices/lab_pin.sym} 1260 -250 0 0 {name=l43 lab=X}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1390 -250 0 0 {name=MPO4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1410 -280 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1410 -220 0 1 {name=l46 lab=OUT}
C {devices/lab_pin.sym} 1370 -250 0 0 {name=l47 lab=X}
C {devices/lab_pin.sym} 1410 -250 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=MPO5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l51 lab=X}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1610 -250 0 0 {name=MPO6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1630 -280 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1630 -220 0 1 {name=l54 lab=OUT}
C {devices/lab_pin.sym} 1590 -250 0 0 {name=l55 lab=X}
C {devices/lab_pin.sym} 1630 -250 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -250 0 0 {name=MPO7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1740 -280 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1740 -220 0 1 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l59 lab=X}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1830 -250 0 0 {name=MPO8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1850 -280 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1850 -220 0 1 {name=l62 lab=OUT}
C {devices/lab_pin.sym} 1810 -250 0 0 {name=l63 lab=X}
C {devices/lab_pin.sym} 1850 -250 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 -250 0 0 {name=MPO9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1960 -280 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1960 -220 0 1 {name=l66 lab=OUT}
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l67 lab=X}
C {devices/lab_pin.sym} 1960 -250 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -250 0 0 {name=MPO10 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2070 -280 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2070 -220 0 1 {name=l70 lab=OUT}
C {devices/lab_pin.sym} 2030 -250 0 0 {name=l71 lab=X}
C {devices/lab_pin.sym} 2070 -250 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -250 0 0 {name=MPO11 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 -280 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2180 -220 0 1 {name=l74 lab=OUT}
C {devices/lab_pin.sym} 2140 -250 0 0 {name=l75 lab=X}
C {devices/lab_pin.sym} 2180 -250 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 -250 0 0 {name=MPO12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2290 -280 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2290 -220 0 1 {name=l78 lab=OUT}
C {devices/lab_pin.sym} 2250 -250 0 0 {name=l79 lab=X}
C {devices/lab_pin.sym} 2290 -250 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -250 0 0 {name=MPO13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 -280 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2400 -220 0 1 {name=l82 lab=OUT}
C {devices/lab_pin.sym} 2360 -250 0 0 {name=l83 lab=X}
C {devices/lab_pin.sym} 2400 -250 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2490 -250 0 0 {name=MPO14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2510 -280 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2510 -220 0 1 {name=l86 lab=OUT}
C {devices/lab_pin.sym} 2470 -250 0 0 {name=l87 lab=X}
C {devices/lab_pin.sym} 2510 -250 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -250 0 0 {name=MPO15 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -280 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2620 -220 0 1 {name=l90 lab=OUT}
C {devices/lab_pin.sym} 2580 -250 0 0 {name=l91 lab=X}
C {devices/lab_pin.sym} 2620 -250 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2710 -250 0 0 {name=MPO16 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2730 -280 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2730 -220 0 1 {name=l94 lab=OUT}
C {devices/lab_pin.sym} 2690 -250 0 0 {name=l95 lab=X}
C {devices/lab_pin.sym} 2730 -250 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 -250 0 0 {name=MPO17 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2840 -280 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2840 -220 0 1 {name=l98 lab=OUT}
C {devices/lab_pin.sym} 2800 -250 0 0 {name=l99 lab=X}
C {devices/lab_pin.sym} 2840 -250 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2930 -250 0 0 {name=MPO18 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2950 -280 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2950 -220 0 1 {name=l102 lab=OUT}
C {devices/lab_pin.sym} 2910 -250 0 0 {name=l103 lab=X}
C {devices/lab_pin.sym} 2950 -250 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -250 0 0 {name=MPO19 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3060 -280 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 3060 -220 0 1 {name=l106 lab=OUT}
C {devices/lab_pin.sym} 3020 -250 0 0 {name=l107 lab=X}
C {devices/lab_pin.sym} 3060 -250 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 -250 0 0 {name=MPO20 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3170 -280 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 3170 -220 0 1 {name=l110 lab=OUT}
C {devices/lab_pin.sym} 3130 -250 0 0 {name=l111 lab=X}
C {devices/lab_pin.sym} 3170 -250 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 -250 0 0 {name=MPO21 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 -280 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 3280 -220 0 1 {name=l114 lab=OUT}
C {devices/lab_pin.sym} 3240 -250 0 0 {name=l115 lab=X}
C {devices/lab_pin.sym} 3280 -250 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3370 -250 0 0 {name=MPO22 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3390 -280 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 3390 -220 0 1 {name=l118 lab=OUT}
C {devices/lab_pin.sym} 3350 -250 0 0 {name=l119 lab=X}
C {devices/lab_pin.sym} 3390 -250 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -250 0 0 {name=MPO23 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3500 -280 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 3500 -220 0 1 {name=l122 lab=OUT}
C {devices/lab_pin.sym} 3460 -250 0 0 {name=l123 lab=X}
C {devices/lab_pin.sym} 3500 -250 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3590 -250 0 0 {name=MPO24 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3610 -280 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 3610 -220 0 1 {name=l126 lab=OUT}
C {devices/lab_pin.sym} 3570 -250 0 0 {name=l127 lab=X}
C {devices/lab_pin.sym} 3610 -250 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l129 lab=DA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l130 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l131 lab=FB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l133 lab=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l134 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l135 lab=IN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l137 lab=IBN}
C {devices/lab_pin.sym} 20 280 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l139 lab=IBN}
C {devices/lab_pin.sym} 20 250 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 110 250 0 0 {name=MB2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 130 220 0 1 {name=l141 lab=IBN}
C {devices/lab_pin.sym} 130 280 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 90 250 0 0 {name=l143 lab=IBN}
C {devices/lab_pin.sym} 130 250 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 250 0 0 {name=MT1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 1 {name=l145 lab=TAIL}
C {devices/lab_pin.sym} 300 280 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 260 250 0 0 {name=l147 lab=IBN}
C {devices/lab_pin.sym} 300 250 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 390 250 0 0 {name=MT2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 220 0 1 {name=l149 lab=TAIL}
C {devices/lab_pin.sym} 410 280 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 370 250 0 0 {name=l151 lab=IBN}
C {devices/lab_pin.sym} 410 250 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 250 0 0 {name=MK1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 220 0 1 {name=l153 lab=OUT}
C {devices/lab_pin.sym} 580 280 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 540 250 0 0 {name=l155 lab=IBN}
C {devices/lab_pin.sym} 580 250 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 670 250 0 0 {name=MK2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 690 220 0 1 {name=l157 lab=OUT}
C {devices/lab_pin.sym} 690 280 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 650 250 0 0 {name=l159 lab=IBN}
C {devices/lab_pin.sym} 690 250 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 250 0 0 {name=MK3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 220 0 1 {name=l161 lab=OUT}
C {devices/lab_pin.sym} 800 280 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 760 250 0 0 {name=l163 lab=IBN}
C {devices/lab_pin.sym} 800 250 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 890 250 0 0 {name=MK4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 910 220 0 1 {name=l165 lab=OUT}
C {devices/lab_pin.sym} 910 280 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 870 250 0 0 {name=l167 lab=IBN}
C {devices/lab_pin.sym} 910 250 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MK5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l169 lab=OUT}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 980 250 0 0 {name=l171 lab=IBN}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1110 250 0 0 {name=MK6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 220 0 1 {name=l173 lab=OUT}
C {devices/lab_pin.sym} 1130 280 0 1 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1090 250 0 0 {name=l175 lab=IBN}
C {devices/lab_pin.sym} 1130 250 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 250 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 220 0 1 {name=l177 lab=IBN}
C {devices/lab_pin.sym} -380 280 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} -420 250 0 0 {name=l179 lab=PD}
C {devices/lab_pin.sym} -380 250 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -250 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -280 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} -580 -220 0 1 {name=l182 lab=PDB}
C {devices/lab_pin.sym} -620 -250 0 0 {name=l183 lab=PD}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l185 lab=PDB}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l187 lab=PD}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l190 lab=X}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l191 lab=PDB}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 470 0 1 {name=l193 lab=OUT}
C {devices/lab_pin.sym} -180 530 0 1 {name=l194 lab=VSS}
C {devices/lab_pin.sym} -220 500 0 0 {name=l195 lab=PD}
C {devices/lab_pin.sym} -180 500 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RZ W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l197 lab=OUT}
C {devices/lab_pin.sym} 500 30 0 1 {name=l198 lab=DC}
C {devices/lab_pin.sym} 480 0 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 0 0 0 {name=MD1 L=20 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 1 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 670 30 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 630 0 0 0 {name=l202 lab=DC}
C {devices/lab_pin.sym} 670 0 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MD2 L=20 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 800 30 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 760 0 0 0 {name=l206 lab=DC}
C {devices/lab_pin.sym} 800 0 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 910 0 0 0 {name=MD3 L=20 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 930 -30 0 1 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 930 30 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 890 0 0 0 {name=l210 lab=DC}
C {devices/lab_pin.sym} 930 0 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MD4 L=20 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l212 lab=VSS}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l214 lab=DC}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1170 0 0 0 {name=MD5 L=20 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1190 -30 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 1190 30 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1150 0 0 0 {name=l218 lab=DC}
C {devices/lab_pin.sym} 1190 0 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 400 120 0 0 {name=RS W=1 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 90 0 1 {name=l220 lab=OUT}
C {devices/lab_pin.sym} 400 150 0 1 {name=l221 lab=FO}
C {devices/capa.sym} -150 700 0 0 {name=CW1 m=1 value=2f}
C {devices/lab_pin.sym} -150 670 0 1 {name=l222 lab=DA}
C {devices/lab_pin.sym} -150 730 0 1 {name=l223 lab=VSS}
C {devices/capa.sym} -40 700 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} -40 670 0 1 {name=l224 lab=TAIL}
C {devices/lab_pin.sym} -40 730 0 1 {name=l225 lab=VSS}
C {devices/capa.sym} 70 700 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 70 670 0 1 {name=l226 lab=X}
C {devices/lab_pin.sym} 70 730 0 1 {name=l227 lab=VSS}
C {devices/capa.sym} 180 700 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 180 670 0 1 {name=l228 lab=OUT}
C {devices/lab_pin.sym} 180 730 0 1 {name=l229 lab=VSS}
C {devices/capa.sym} 290 700 0 0 {name=CW5 m=1 value=2f}
C {devices/lab_pin.sym} 290 670 0 1 {name=l230 lab=FO}
C {devices/lab_pin.sym} 290 730 0 1 {name=l231 lab=VSS}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -900 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -900 -340 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -900 -310 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -900 -280 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -900 -250 0 0 {name=p6 lab=IBN}
C {devices/opin.sym} -900 -220 0 0 {name=p7 lab=FO}
C {devices/ipin.sym} -900 -190 0 0 {name=p8 lab=FB}
T {FB is tied to FO at the level above.} -1000 -160 0 0 0.2 0.2 {}
T {It is a port so the loop can be broken in test.} -1000 -140 0 0 0.2 0.2 {}
T {LVT units 2/1} 0 -350 0 0 0.2 0.2 {}
T {MPB 3 and MPC 1 against MPA 4 set a first-stage gain near 5} 0 -330 0 0 0.2 0.2 {}
T {MPO is 24 units so X sits at the MPA level at 3.4 uA} 940 -350 0 0 0.2 0.2 {}
T {LVT pair 20/2} -40 50 0 0 0.2 0.2 {}
T {0.2 V over the tail VDS,sat at ss_cold} -40 70 0 0 0.2 0.2 {}
T {tail 1:1, class A sink 3:1} 0 310 0 0 0.2 0.2 {}
T {bias off in PD} -440 300 0 0 0.2 0.2 {}
T {PD inverter} -660 -320 0 0 0.2 0.2 {}
T {output stage off in PD} -440 -580 0 0 0.2 0.2 {}
T {OUT to VSS in PD} -240 550 0 0 0.2 0.2 {}
T {decoupling 5 x 30/20, 22 pF} 600 -80 0 0 0.2 0.2 {}
T {RZ (3.6k) puts a zero near the 2 MHz crossover.} 600 60 0 0 0.2 0.2 {}
T {It keeps the margin when the load starves MPO.} 600 80 0 0 0.2 0.2 {}
T {RS 1/1 (50 ohm) takes the feedback from OUT to the FO pin.} 430 110 0 0 0.2 0.2 {}
T {Only gate current flows in it, so it adds no DC error.} 430 130 0 0 0.2 0.2 {}
T {wire estimate} -150 750 0 0 0.2 0.2 {}
