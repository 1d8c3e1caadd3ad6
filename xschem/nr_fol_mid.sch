v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -880 -440 0 0 {name=l1 lab=VDD}
C {devices/iopin.sym} -880 440 0 0 {name=l2 lab=VSS}
C {devices/ipin.sym} -880 -280 0 0 {name=l3 lab=PD}
C {devices/ipin.sym} 160 -120 0 0 {name=l4 lab=IN}
C {devices/opin.sym} 1240 -30 0 0 {name=l5 lab=OUT}
C {devices/iopin.sym} -640 -120 0 0 {name=l6 lab=IBN}
C {devices/opin.sym} 1240 -230 0 0 {name=l7 lab=FO}
C {devices/ipin.sym} -80 -120 0 0 {name=l8 lab=FB}
C {sky130_fd_pr/pfet_01v8.sym} -800 -340 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -340 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -220 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -220 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -720 -280 0 1 {name=l11 lab=PDB}
T {PD inverter} -900 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 60 0 0 {name=MB[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -440 60 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 60 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -460 60 0 0 {name=l14 lab=PD}
T {MB: IBN diode, I_ref/2 from nr_bias, units 2/4} -700 130 0 0 0.2 0.2 {}
T {MS1: bias off in PD} -700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -340 0 0 {name=MPS1[5:0] W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -340 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -220 0 0 {name=MPS2[5:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -220 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=MNS1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -60 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 40 0 0 {name=MNS2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 40 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 140 0 0 {name=MNS3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 140 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=MNS4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 240 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -320 300 0 0 {name=l21 lab=IBN}
C {sky130_fd_pr/pfet_01v8.sym} -160 -340 0 0 {name=MS4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -340 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -180 -340 0 0 {name=l23 lab=PDB}
C {devices/lab_pin.sym} -140 -130 0 0 {name=l24 lab=VBP}
T {MNS1 to MNS4: MB units in series, about I_ref/16} -260 320 0 0 0.2 0.2 {}
T {MPS1 as MPC, MPS2 as MAB, six units each: MPC and MAB} -260 340 0 0 0.2 0.2 {}
T {settle at the current density of the stack, 25 nA} -260 360 0 0 0.2 0.2 {}
T {MS4: VBP to VDD in PD, cuts MAB} -120 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -340 0 0 {name=MPA[3:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -340 0 0 {name=MPB[3:0] W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -340 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=M2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -120 0 0 {name=M1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 260 -120 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 30 0 0 {name=MT[1:0] W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 30 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 100 30 0 0 {name=l30 lab=IBN}
T {MPA, MPB: LVT units 2/1, 1:1 mirror,} -40 -580 0 0 0.2 0.2 {}
T {so no systematic offset} -40 -560 0 0 0.2 0.2 {}
T {M1, M2: LVT pair 20/2, 0.2 V over} 280 -20 0 0 0.2 0.2 {}
T {the tail VDS,sat at ss_cold} 280 0 0 0 0.2 0.2 {}
T {MT: tail I_ref/2, 1:1 with MB} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -340 0 0 {name=MPC W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -340 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 -340 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -340 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 360 -340 0 0 {name=l33 lab=PDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -120 0 0 {name=MAB W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l35 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MNY W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 60 0 1 {name=l36 lab=VSS}
T {MPC: X diode, unit 0.5/2 as MPO} 380 -580 0 0 0.2 0.2 {}
T {MNY: Y diode, unit 0.5/1 as MNO} 560 90 0 0 0.2 0.2 {}
T {MAB: floating class-AB device, unit 2/1.} 540 270 0 0 0.2 0.2 {}
T {The stack holds VSG(MPC) + VSG(MAB), so} 540 290 0 0 0.2 0.2 {}
T {the MPC and MAB currents keep a fixed} 540 310 0 0 0.2 0.2 {}
T {product. Current pushed into X moves} 540 330 0 0 0.2 0.2 {}
T {from MPC to MNY or back, and the idle} 540 350 0 0 0.2 0.2 {}
T {side never quite turns off. W = 2 keeps} 540 370 0 0 0.2 0.2 {}
T {X 0.1 V below VDD at the full sink} 540 390 0 0 0.2 0.2 {}
T {current, ff at 1.62 V.} 540 410 0 0 0.2 0.2 {}
T {MS3: X to VDD in PD} 300 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -340 0 0 {name=MPO[23:0] W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNO[23:0] W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 200 0 1 {name=l38 lab=VSS}
T {MPO, MNO: 24 units each, current gain 24 from X and Y,} 760 -620 0 0 0.2 0.2 {}
T {0.6 uA idle, each sources or sinks 2 I_ref with margin.} 760 -600 0 0 0.2 0.2 {}
T {L = 2 on the PMOS units keeps MPO and MPC alike over their} 760 -580 0 0 0.2 0.2 {}
T {VDS difference, which sets the idle offset.} 760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 0 {name=MS2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 60 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 60 0 0 {name=l40 lab=PD}
T {MS2: OUT to VSS in PD} 860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 60 0 0 {name=RZ W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 150 0 0 {name=MD[4:0] W=30 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 1100 -160 0 0 {name=RS W=1 L=1 model=res_generic_po spiceprefix=X}
T {RZ (3.6k) puts a zero near the 2 MHz crossover} 1240 20 0 0 0.2 0.2 {}
T {MD: decoupling 5 x 30/20, 22 pF} 1360 220 0 0 0.2 0.2 {}
T {RS 1/1 (50 ohm) takes the feedback to FO.} 1240 -180 0 0 0.2 0.2 {}
T {Only gate current flows in it.} 1240 -160 0 0 0.2 0.2 {}
T {FB is tied to FO at the level above,} 1130 -290 0 0 0.2 0.2 {}
T {so the loop can be broken in test.} 1130 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l43 lab=DA}
C {devices/lab_pin.sym} 140 -40 0 1 {name=l44 lab=TAIL}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l46 lab=Y}
C {devices/lab_pin.sym} -280 -280 0 1 {name=l47 lab=NS}
C {devices/lab_pin.sym} 1100 150 0 0 {name=l48 lab=DC}
C {devices/capa.sym} 1500 300 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l49 lab=DA}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 1600 300 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 1700 300 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l53 lab=X}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l54 lab=VSS}
C {devices/capa.sym} 1800 300 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l55 lab=Y}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l56 lab=VSS}
C {devices/capa.sym} 1900 300 0 0 {name=CW5 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l58 lab=VSS}
C {devices/capa.sym} 2000 300 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l59 lab=FO}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l60 lab=VSS}
T {wire estimate} 1500 370 0 0 0.2 0.2 {}
N -780 -370 -780 -440 {lab=VDD}
N -780 -190 -780 440 {lab=VSS}
N -820 -340 -820 -280 {lab=PD}
N -820 -280 -820 -220 {lab=PD}
N -880 -280 -820 -280 {lab=PD}
N -780 -310 -780 -280 {lab=PDB}
N -780 -280 -780 -250 {lab=PDB}
N -780 -280 -720 -280 {lab=PDB}
N -540 90 -540 440 {lab=VSS}
N -540 30 -540 0 {lab=IBN}
N -540 0 -540 -120 {lab=IBN}
N -540 -120 -640 -120 {lab=IBN}
N -580 60 -580 0 {lab=IBN}
N -580 0 -540 0 {lab=IBN}
N -420 90 -420 440 {lab=VSS}
N -420 30 -420 0 {lab=IBN}
N -420 0 -540 0 {lab=IBN}
N -280 -370 -280 -440 {lab=VDD}
N -280 -310 -280 -280 {lab=NS}
N -280 -280 -280 -250 {lab=NS}
N -320 -340 -320 -280 {lab=NS}
N -320 -280 -280 -280 {lab=NS}
N -280 -190 -280 -160 {lab=VBP}
N -280 -160 -280 -130 {lab=VBP}
N -280 -130 -280 -90 {lab=VBP}
N -320 -220 -320 -160 {lab=VBP}
N -320 -160 -280 -160 {lab=VBP}
N -280 -30 -280 10 {lab=k1}
N -280 70 -280 110 {lab=k2}
N -280 270 -280 440 {lab=VSS}
N -280 170 -280 210 {lab=k3}
N -320 -60 -320 40 {lab=IBN}
N -320 40 -320 140 {lab=IBN}
N -320 140 -320 240 {lab=IBN}
N -320 240 -320 300 {lab=IBN}
N -140 -370 -140 -440 {lab=VDD}
N -140 -310 -140 -130 {lab=VBP}
N -280 -130 -140 -130 {lab=VBP}
N 20 -370 20 -440 {lab=VDD}
N 260 -370 260 -440 {lab=VDD}
N 20 -310 20 -220 {lab=DA}
N 20 -220 20 -150 {lab=DA}
N -20 -340 -20 -220 {lab=DA}
N -20 -220 20 -220 {lab=DA}
N 20 -220 220 -220 {lab=DA}
N 220 -220 220 -340 {lab=DA}
N -80 -120 -20 -120 {lab=FB}
N 160 -120 220 -120 {lab=IN}
N 260 -310 260 -230 {lab=X}
N 260 -230 260 -150 {lab=X}
N 20 -90 20 -40 {lab=TAIL}
N 20 -40 140 -40 {lab=TAIL}
N 140 -40 260 -40 {lab=TAIL}
N 260 -40 260 -90 {lab=TAIL}
N 140 60 140 440 {lab=VSS}
N 140 0 140 -40 {lab=TAIL}
N 260 -230 400 -230 {lab=X}
N 400 -230 520 -230 {lab=X}
N 520 -230 780 -230 {lab=X}
N 520 -370 520 -440 {lab=VDD}
N 520 -310 520 -260 {lab=X}
N 520 -260 520 -230 {lab=X}
N 520 -230 520 -150 {lab=X}
N 480 -340 480 -260 {lab=X}
N 480 -260 520 -260 {lab=X}
N 400 -370 400 -440 {lab=VDD}
N 400 -310 400 -230 {lab=X}
N 520 90 520 440 {lab=VSS}
N 520 -90 520 -10 {lab=Y}
N 520 -10 520 30 {lab=Y}
N 480 60 480 -10 {lab=Y}
N 480 -10 520 -10 {lab=Y}
N 520 -10 780 -10 {lab=Y}
N 820 -370 820 -440 {lab=VDD}
N 780 -230 780 -340 {lab=X}
N 820 230 820 440 {lab=VSS}
N 780 -10 780 200 {lab=Y}
N 820 -310 820 -30 {lab=OUT}
N 820 -30 820 170 {lab=OUT}
N 820 -30 960 -30 {lab=OUT}
N 960 -30 1100 -30 {lab=OUT}
N 1100 -30 1240 -30 {lab=OUT}
N 960 90 960 440 {lab=VSS}
N 960 30 960 -30 {lab=OUT}
N 1100 30 1100 -30 {lab=OUT}
N 1100 90 1100 150 {lab=DC}
N 1100 150 1220 150 {lab=DC}
N 1260 180 1260 440 {lab=VSS}
N 1260 120 1320 120 {lab=VSS}
N 1320 120 1320 440 {lab=VSS}
N 1100 -130 1100 -30 {lab=OUT}
N 1100 -190 1100 -230 {lab=FO}
N 1100 -230 1240 -230 {lab=FO}
N -880 -440 -780 -440 {lab=VDD}
N -780 -440 -280 -440 {lab=VDD}
N -280 -440 -140 -440 {lab=VDD}
N -140 -440 20 -440 {lab=VDD}
N 20 -440 260 -440 {lab=VDD}
N 260 -440 400 -440 {lab=VDD}
N 400 -440 520 -440 {lab=VDD}
N 520 -440 820 -440 {lab=VDD}
N -880 440 -780 440 {lab=VSS}
N -780 440 -540 440 {lab=VSS}
N -540 440 -420 440 {lab=VSS}
N -420 440 -280 440 {lab=VSS}
N -280 440 140 440 {lab=VSS}
N 140 440 520 440 {lab=VSS}
N 520 440 820 440 {lab=VSS}
N 820 440 960 440 {lab=VSS}
N 960 440 1260 440 {lab=VSS}
N 1260 440 1320 440 {lab=VSS}
