v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=DA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=DA}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP2 L=16 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l6 lab=FO}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 lab=DA}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=7 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=DA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=7 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=FO}
C {devices/lab_pin.sym} 220 30 0 1 {name=l14 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=l15 lab=FB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 200 0 0 {name=MB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 170 0 1 {name=l17 lab=IBN}
C {devices/lab_pin.sym} -130 230 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -170 200 0 0 {name=l19 lab=IBN}
C {devices/lab_pin.sym} -130 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MT L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 120 230 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 80 200 0 0 {name=l23 lab=IBN}
C {devices/lab_pin.sym} 120 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 200 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l25 lab=IBN}
C {devices/lab_pin.sym} -380 230 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -420 200 0 0 {name=l27 lab=PD}
C {devices/lab_pin.sym} -380 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -200 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l30 lab=PDB}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l31 lab=PD}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -50 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -80 0 1 {name=l33 lab=PDB}
C {devices/lab_pin.sym} -580 -20 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -620 -50 0 0 {name=l35 lab=PD}
C {devices/lab_pin.sym} -580 -50 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l38 lab=OUT}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l39 lab=PDB}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l41 lab=FO}
C {devices/lab_pin.sym} 320 130 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 0 0 0 {name=RF1 W=0.35 L=49.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -30 0 1 {name=l43 lab=FO}
C {devices/lab_pin.sym} 450 30 0 1 {name=l44 lab=F1}
C {devices/lab_pin.sym} 430 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 570 0 0 0 {name=RF2 W=0.35 L=49.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l46 lab=F1}
C {devices/lab_pin.sym} 570 30 0 1 {name=l47 lab=F2}
C {devices/lab_pin.sym} 550 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 690 0 0 0 {name=RF3 W=0.35 L=49.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 690 -30 0 1 {name=l49 lab=F2}
C {devices/lab_pin.sym} 690 30 0 1 {name=l50 lab=F3}
C {devices/lab_pin.sym} 670 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 810 0 0 0 {name=RF4 W=0.35 L=49.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 810 -30 0 1 {name=l52 lab=F3}
C {devices/lab_pin.sym} 810 30 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 790 0 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 0 0 0 {name=CF model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 950 30 0 1 {name=l56 lab=VSS}
C {devices/capa.sym} -150 400 0 0 {name=CW1 m=1 value=2f}
C {devices/lab_pin.sym} -150 370 0 1 {name=l57 lab=DA}
C {devices/lab_pin.sym} -150 430 0 1 {name=l58 lab=VSS}
C {devices/capa.sym} -40 400 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} -40 370 0 1 {name=l59 lab=TAIL}
C {devices/lab_pin.sym} -40 430 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 70 400 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 70 370 0 1 {name=l61 lab=FO}
C {devices/lab_pin.sym} 70 430 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 180 400 0 0 {name=CW4 m=1 value=5f}
C {devices/lab_pin.sym} 180 370 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 180 430 0 1 {name=l64 lab=VSS}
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
T {LVT mirror 8/16} -40 -300 0 0 0.2 0.2 {}
T {leaves M1 0.25 V of VDS at ss_cold} -40 -280 0 0 0.2 0.2 {}
T {pair 14/7, 0.5 mV sigma} -40 50 0 0 0.2 0.2 {}
T {tail 1:1} 60 250 0 0 0.2 0.2 {}
T {bias off in PD} -440 250 0 0 0.2 0.2 {}
T {PD inverter} -660 -270 0 0 0.2 0.2 {}
T {OUT to VDD in PD} 1080 -280 0 0 0.2 0.2 {}
T {CC 0.2 pF holds the loop crossover near 2 MHz} 280 160 0 0 0.2 0.2 {}
T {threshold low-pass} 430 -110 0 0 0.2 0.2 {}
T {4 x 50k and 2 pF, corner 0.4 MHz} 430 -85 0 0 0.2 0.2 {}
T {wire estimate} -150 450 0 0 0.2 0.2 {}
