v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -640 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} 40 240 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} 200 -540 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} 80 -340 0 0 {name=p3 lab=VH}
C {devices/ipin.sym} 620 -340 0 1 {name=p4 lab=VREF}
C {devices/ipin.sym} 1440 -560 1 0 {name=p5 lab=PORB}
C {devices/opin.sym} 1860 -360 0 0 {name=p6 lab=RESETB}
T {COMPARATOR} 60 -760 0 0 0.4 0.4 {}
T {OUTPUT} 1000 -760 0 0 0.4 0.4 {}
N 40 -640 1100 -640 {lab=VDD}
N 1100 -640 1340 -640 {lab=VDD}
N 1340 -640 1540 -640 {lab=VDD}
N 1540 -640 1740 -640 {lab=VDD}
N 40 240 220 240 {lab=VSS}
N 220 240 420 240 {lab=VSS}
N 420 240 580 240 {lab=VSS}
N 580 240 780 240 {lab=VSS}
N 780 240 1100 240 {lab=VSS}
N 1100 240 1340 240 {lab=VSS}
N 1340 240 1740 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -540 0 0 {name=MT[1:0] W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l30 sig_type=std_logic lab=VDD,TAILM}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l31 sig_type=std_logic lab=TAILM,TAIL}
C {devices/lab_pin.sym} 320 -540 2 0 {name=l1 sig_type=std_logic lab=VDD}
T {two L=10 in series act as one L=20, whose
model bin has a negative Pclm at ss. 0.46 uA
at tt while held, 0.12 uA once released} 490 -600 0 0 0.2 0.2 {}
N 280 -540 200 -540 {lab=PD}
N 220 -440 420 -440 {lab=TAIL}
N 420 -440 560 -440 {lab=TAIL}
C {devices/lab_wire.sym} 390 -440 0 0 {name=l24 sig_type=std_logic lab=TAIL}
C {devices/capa.sym} 560 -410 0 0 {name=CWTAIL m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 -380 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {wire estimate} 600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -340 0 0 {name=MC1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -340 2 0 {name=l3 sig_type=std_logic lab=VDD}
T {LVT for headroom
at 1.62 V, -40 C} 60 -300 0 0 0.2 0.2 {}
N 220 -440 220 -370 {lab=TAIL}
N 180 -340 80 -340 {lab=VH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -340 0 1 {name=MC2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {matched to MC1} 480 -300 0 0 0.2 0.2 {}
N 420 -440 420 -370 {lab=TAIL}
N 460 -340 620 -340 {lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 1 {name=MD1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {diode, L=4 holds
the ratios at 0.2 uA} 60 -30 0 0 0.2 0.2 {}
N 220 -310 220 -240 {lab=LOAD}
N 220 -240 220 -190 {lab=LOAD}
N 220 -190 220 -130 {lab=LOAD}
C {devices/lab_wire.sym} 220 -270 3 0 {name=l25 sig_type=std_logic lab=LOAD}
N 220 -240 120 -240 {lab=LOAD}
C {devices/capa.sym} 120 -210 0 0 {name=CWLOAD m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {wire estimate} 40 -150 0 0 0.2 0.2 {}
N 220 -190 300 -190 {lab=LOAD}
N 300 -190 300 -100 {lab=LOAD}
N 260 -100 300 -100 {lab=LOAD}
N 300 -100 380 -100 {lab=LOAD}
N 300 -100 300 0 {lab=LOAD}
N 300 0 540 0 {lab=LOAD}
N 220 -70 220 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MD2 W=1.2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -100 2 0 {name=l7 sig_type=std_logic lab=VSS}
T {1.2 times MD1
once released} 440 -170 0 0 0.2 0.2 {}
N 420 -310 420 -230 {lab=ABOVE}
N 420 -230 420 -130 {lab=ABOVE}
C {devices/lab_wire.sym} 500 -230 0 0 {name=l26 sig_type=std_logic lab=ABOVE}
N 420 -70 420 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MD3 W=0.6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {1.8 times while held,
28 to 42 mV of hysteresis} 320 20 0 0 0.2 0.2 {}
N 580 -30 580 -230 {lab=ABOVE}
N 420 -230 580 -230 {lab=ABOVE}
N 580 30 580 90 {lab=HYST}
C {devices/lab_wire.sym} 580 60 3 0 {name=l27 sig_type=std_logic lab=HYST}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 120 2 0 {name=l9 sig_type=std_logic lab=VSS}
T {minimum switch
under the L=4 MD3} 660 100 0 0 0.2 0.2 {}
N 540 120 480 120 {lab=BELOW}
C {devices/lab_pin.sym} 480 120 0 0 {name=l10 sig_type=std_logic lab=BELOW}
N 580 150 580 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MD5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 2 0 {name=l11 sig_type=std_logic lab=VSS}
T {holds ABOVE low
in power-down} 860 -20 0 0 0.2 0.2 {}
N 780 -30 780 -230 {lab=ABOVE}
N 580 -230 780 -230 {lab=ABOVE}
N 740 0 680 0 {lab=PD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l12 sig_type=std_logic lab=PD}
N 780 30 780 240 {lab=VSS}
N 780 -230 880 -230 {lab=ABOVE}
C {devices/capa.sym} 880 -200 0 0 {name=CWABOVE m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 880 -170 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {wire estimate} 900 -150 0 0 0.2 0.2 {}
N 880 -230 1020 -230 {lab=ABOVE}
N 1020 -230 1260 -230 {lab=ABOVE}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -460 0 0 {name=ME1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -460 2 0 {name=l14 sig_type=std_logic lab=VDD}
T {L=1 on the slow
ABOVE edge} 1000 -580 0 0 0.2 0.2 {}
N 1100 -640 1100 -490 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -300 0 0 {name=ME2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -300 2 0 {name=l15 sig_type=std_logic lab=VSS}
T {matched to ME1} 1120 -210 0 0 0.2 0.2 {}
N 1060 -460 1060 -380 {lab=ABOVE}
N 1060 -380 1060 -300 {lab=ABOVE}
N 1020 -380 1060 -380 {lab=ABOVE}
N 1020 -230 1020 -380 {lab=ABOVE}
N 1100 -430 1100 -380 {lab=BELOW}
N 1100 -380 1100 -330 {lab=BELOW}
N 1100 -380 1180 -380 {lab=BELOW}
C {devices/lab_pin.sym} 1180 -380 0 1 {name=l16 sig_type=std_logic lab=BELOW}
N 1100 -270 1100 240 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -460 0 0 {name=MF2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -460 2 0 {name=l17 sig_type=std_logic lab=VDD}
T {L=1 on the slow
ABOVE edge} 1240 -580 0 0 0.2 0.2 {}
N 1340 -640 1340 -490 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -460 0 0 {name=MF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -460 2 0 {name=l18 sig_type=std_logic lab=VDD}
T {minimum, PORB
has a clean edge} 1480 -580 0 0 0.2 0.2 {}
N 1540 -640 1540 -490 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -240 0 1 {name=MF3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -240 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {minimum, as MF1} 1400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -100 0 0 {name=MF4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -100 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {L=1, as MF2} 1420 -110 0 0 0.2 0.2 {}
N 1340 -430 1340 -360 {lab=HOLD}
N 1340 -360 1340 -270 {lab=HOLD}
N 1340 -360 1540 -360 {lab=HOLD}
N 1540 -430 1540 -360 {lab=HOLD}
N 1340 -210 1340 -130 {lab=STACK}
C {devices/lab_wire.sym} 1340 -170 3 0 {name=l28 sig_type=std_logic lab=STACK}
N 1340 -70 1340 240 {lab=VSS}
N 1260 -460 1300 -460 {lab=ABOVE}
N 1260 -460 1260 -230 {lab=ABOVE}
N 1260 -230 1260 -100 {lab=ABOVE}
N 1260 -100 1300 -100 {lab=ABOVE}
N 1440 -560 1440 -460 {lab=PORB}
N 1440 -460 1500 -460 {lab=PORB}
N 1440 -460 1440 -240 {lab=PORB}
N 1440 -240 1380 -240 {lab=PORB}
N 1540 -360 1620 -360 {lab=HOLD}
N 1620 -360 1700 -360 {lab=HOLD}
C {devices/lab_wire.sym} 1590 -360 0 0 {name=l29 sig_type=std_logic lab=HOLD}
N 1620 -360 1620 -320 {lab=HOLD}
C {devices/capa.sym} 1620 -290 0 0 {name=CWHOLD m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1620 -260 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {wire estimate} 1560 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -460 0 0 {name=MG1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -460 2 0 {name=l22 sig_type=std_logic lab=VDD}
T {minimum, one cell
input and its route} 1800 -500 0 0 0.2 0.2 {}
N 1740 -640 1740 -490 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -260 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -260 2 0 {name=l23 sig_type=std_logic lab=VSS}
T {minimum, as MG1} 1780 -200 0 0 0.2 0.2 {}
N 1700 -460 1700 -360 {lab=HOLD}
N 1700 -360 1700 -260 {lab=HOLD}
N 1740 -430 1740 -360 {lab=RESETB}
N 1740 -360 1740 -290 {lab=RESETB}
N 1740 -360 1860 -360 {lab=RESETB}
N 1740 -230 1740 240 {lab=VSS}
