v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=VH}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=PORB}
C {devices/opin.sym} -300 -280 0 0 {name=p6 lab=RESETB}
T {COMPARATOR} -60 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {0.5 uA at tt while held, 0.12 uA once released} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MC1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 2 0 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 30 2 0 {name=l6 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 400 0 0 1 {name=l7 sig_type=std_logic lab=VH}
C {devices/lab_pin.sym} 440 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {LVT for headroom at 1.62 V, -40 C} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MC2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 2 0 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 860 30 2 0 {name=l10 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 860 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {matched to MC1} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MD1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l13 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 20 290 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 260 0 1 {name=l15 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 20 260 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {diode; L=4 holds the ratios at 0.2 uA} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MD2 W=1.2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 2 0 {name=l17 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 440 290 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 260 0 1 {name=l19 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 440 260 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {1.2 times MD1 once released} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MD3 W=0.6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 2 0 {name=l21 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 860 290 2 0 {name=l22 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 820 260 0 1 {name=l23 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 860 260 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {1.8 times while held, 28 to 42 mV of hysteresis} 880 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 2 0 {name=l25 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 1280 290 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l27 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1280 260 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {minimum switch under the L=4 MD3} 1300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MD5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 2 0 {name=l29 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1700 290 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l31 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1700 260 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {holds ABOVE low in power-down} 1720 300 0 0 0.2 0.2 {}
T {OUTPUT} -60 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=ME1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 650 2 0 {name=l34 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} -20 620 0 1 {name=l35 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 20 620 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {L=1 on the slow ABOVE edge} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 620 0 0 {name=ME2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 590 2 0 {name=l37 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 440 650 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 620 0 1 {name=l39 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 440 620 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {matched to ME1} 460 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 910 2 0 {name=l42 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} -20 880 0 1 {name=l43 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 20 880 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {minimum, PORB has a clean edge} 40 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MF2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 850 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 910 2 0 {name=l46 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 400 880 0 1 {name=l47 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 440 880 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {L=1 on the slow ABOVE edge} 460 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MF3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 850 2 0 {name=l49 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 860 910 2 0 {name=l50 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 820 880 0 1 {name=l51 sig_type=std_logic lab=PORB}
C {devices/lab_pin.sym} 860 880 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {minimum, as MF1} 880 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MF4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 2 0 {name=l53 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 1280 910 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 880 0 1 {name=l55 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1280 880 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {L=1, as MF2} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MG1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l58 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} -20 1140 0 1 {name=l59 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 20 1140 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {minimum, one cell input and its route} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1140 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1110 2 0 {name=l61 sig_type=std_logic lab=RESETB}
C {devices/lab_pin.sym} 440 1170 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1140 0 1 {name=l63 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 440 1140 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {minimum, as MG1} 460 1180 0 0 0.2 0.2 {}
T {WIRE ESTIMATE} -60 1420 0 0 0.4 0.4 {}
T {local route, 2 fF each} 40 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=CWTAIL m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1470 2 0 {name=l65 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 0 1530 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 1500 0 0 {name=CWLOAD m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 420 1470 2 0 {name=l67 sig_type=std_logic lab=LOAD}
C {devices/lab_pin.sym} 420 1530 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 1500 0 0 {name=CWABOVE m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 840 1470 2 0 {name=l69 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 840 1530 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 1500 0 0 {name=CWHOLD m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 1470 2 0 {name=l71 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 1260 1530 2 0 {name=l72 sig_type=std_logic lab=VSS}
