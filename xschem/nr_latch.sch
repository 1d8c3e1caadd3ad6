v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SET AND RESET GATING} -60 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MA1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 110 2 0 {name=l2 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} -20 80 0 1 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 80 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {SN = NOR(S, PD)} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 80 0 0 {name=MA2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 50 2 0 {name=l5 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 440 110 2 0 {name=l6 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 400 80 0 1 {name=l7 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 80 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 80 0 0 {name=MA3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 50 2 0 {name=l9 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 860 110 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 80 0 1 {name=l11 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 860 80 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 80 0 0 {name=MA4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 50 2 0 {name=l13 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1280 110 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 80 0 1 {name=l15 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1280 80 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 80 0 0 {name=MB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 50 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 110 2 0 {name=l18 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 1660 80 0 1 {name=l19 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1700 80 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {SET = S or PD} 1720 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MB2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 2 0 {name=l21 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 2120 110 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 80 0 1 {name=l23 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 2120 80 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MC1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 370 2 0 {name=l26 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} -20 340 0 1 {name=l27 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 20 340 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {RN = NAND(R, SN): S and PD win} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 340 0 0 {name=MC2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 310 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 370 2 0 {name=l30 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 400 340 0 1 {name=l31 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 440 340 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 340 0 0 {name=MC3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 310 2 0 {name=l33 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 860 370 2 0 {name=l34 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 820 340 0 1 {name=l35 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 860 340 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 340 0 0 {name=MC4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 310 2 0 {name=l37 sig_type=std_logic lab=RN1}
C {devices/lab_pin.sym} 1280 370 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 340 0 1 {name=l39 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1280 340 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 340 0 0 {name=MD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 310 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 370 2 0 {name=l42 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1660 340 0 1 {name=l43 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1700 340 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {RST = R and not S and not PD} 1720 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 340 0 0 {name=MD2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 310 2 0 {name=l45 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2120 370 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 340 0 1 {name=l47 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2120 340 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {NOR LATCH, Q HIGH FOR CHARGE} -60 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=ME1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 710 2 0 {name=l50 sig_type=std_logic lab=QB1}
C {devices/lab_pin.sym} -20 680 0 1 {name=l51 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 20 680 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 680 0 0 {name=ME2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 650 2 0 {name=l53 sig_type=std_logic lab=QB1}
C {devices/lab_pin.sym} 440 710 2 0 {name=l54 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 400 680 0 1 {name=l55 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 440 680 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 680 0 0 {name=ME3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 650 2 0 {name=l57 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 860 710 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 680 0 1 {name=l59 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 860 680 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 680 0 0 {name=ME4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 650 2 0 {name=l61 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1280 710 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 680 0 1 {name=l63 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1280 680 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 680 0 0 {name=MF1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 650 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 710 2 0 {name=l66 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1660 680 0 1 {name=l67 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1700 680 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 680 0 0 {name=MF2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 650 2 0 {name=l69 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 2120 710 2 0 {name=l70 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2080 680 0 1 {name=l71 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 680 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MF3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 2 0 {name=l73 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 970 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 940 0 1 {name=l75 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20 940 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 940 0 0 {name=MF4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 910 2 0 {name=l77 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 440 970 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 940 0 1 {name=l79 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 440 940 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {DELAYED COPIES, TWO INVERTERS EACH} -60 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MG1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1310 2 0 {name=l82 sig_type=std_logic lab=QX}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 1280 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {L=0.35: overlap of each pair 0.3 to 0.6 ns, short because the pair joins TRI to VMID while both conduct} 40 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=MG2 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1250 2 0 {name=l85 sig_type=std_logic lab=QX}
C {devices/lab_pin.sym} 440 1310 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1280 0 1 {name=l87 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 440 1280 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1280 0 0 {name=MG3 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1250 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1310 2 0 {name=l90 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 820 1280 0 1 {name=l91 sig_type=std_logic lab=QX}
C {devices/lab_pin.sym} 860 1280 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1280 0 0 {name=MG4 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1250 2 0 {name=l93 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 1280 1310 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1280 0 1 {name=l95 sig_type=std_logic lab=QX}
C {devices/lab_pin.sym} 1280 1280 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=MH1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1250 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1310 2 0 {name=l98 sig_type=std_logic lab=QBX}
C {devices/lab_pin.sym} 1660 1280 0 1 {name=l99 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1700 1280 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=MH2 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1250 2 0 {name=l101 sig_type=std_logic lab=QBX}
C {devices/lab_pin.sym} 2120 1310 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1280 0 1 {name=l103 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2120 1280 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MH3 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l106 sig_type=std_logic lab=QBD}
C {devices/lab_pin.sym} -20 1540 0 1 {name=l107 sig_type=std_logic lab=QBX}
C {devices/lab_pin.sym} 20 1540 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1540 0 0 {name=MH4 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1510 2 0 {name=l109 sig_type=std_logic lab=QBD}
C {devices/lab_pin.sym} 440 1570 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1540 0 1 {name=l111 sig_type=std_logic lab=QBX}
C {devices/lab_pin.sym} 440 1540 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {PMOS SWITCH LINES, AND: RISE LATE, FALL EARLY} -60 1780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1880 0 0 {name=MJ1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 2 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1910 2 0 {name=l114 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} -20 1880 0 1 {name=l115 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 1880 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1880 0 0 {name=MJ2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1850 2 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1910 2 0 {name=l118 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 400 1880 0 1 {name=l119 sig_type=std_logic lab=QBD}
C {devices/lab_pin.sym} 440 1880 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1880 0 0 {name=MJ3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1850 2 0 {name=l121 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 860 1910 2 0 {name=l122 sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 820 1880 0 1 {name=l123 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 860 1880 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1880 0 0 {name=MJ4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1850 2 0 {name=l125 sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 1280 1910 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1880 0 1 {name=l127 sig_type=std_logic lab=QBD}
C {devices/lab_pin.sym} 1280 1880 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1880 0 0 {name=MJ5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1850 2 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1910 2 0 {name=l130 sig_type=std_logic lab=SWP_G}
C {devices/lab_pin.sym} 1660 1880 0 1 {name=l131 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1700 1880 2 0 {name=l132 sig_type=std_logic lab=VDD}
T {SWP_G = QB and QBD} 1720 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1880 0 0 {name=MJ6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1850 2 0 {name=l133 sig_type=std_logic lab=SWP_G}
C {devices/lab_pin.sym} 2120 1910 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1880 0 1 {name=l135 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 2120 1880 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2140 0 0 {name=MK1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 2 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2170 2 0 {name=l138 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 2140 0 1 {name=l139 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 2140 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2140 0 0 {name=MK2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2110 2 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 2170 2 0 {name=l142 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 400 2140 0 1 {name=l143 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 440 2140 2 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 2140 0 0 {name=MK3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2110 2 0 {name=l145 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 860 2170 2 0 {name=l146 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 820 2140 0 1 {name=l147 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 860 2140 2 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2140 0 0 {name=MK4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2110 2 0 {name=l149 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 1280 2170 2 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 2140 0 1 {name=l151 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 1280 2140 2 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2140 0 0 {name=MK5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2110 2 0 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2170 2 0 {name=l154 sig_type=std_logic lab=SWPD_G}
C {devices/lab_pin.sym} 1660 2140 0 1 {name=l155 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1700 2140 2 0 {name=l156 sig_type=std_logic lab=VDD}
T {SWPD_G = Q and QD} 1720 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2140 0 0 {name=MK6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2110 2 0 {name=l157 sig_type=std_logic lab=SWPD_G}
C {devices/lab_pin.sym} 2120 2170 2 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 2140 0 1 {name=l159 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2120 2140 2 0 {name=l160 sig_type=std_logic lab=VSS}
T {NMOS SWITCH LINES, OR: RISE EARLY, FALL LATE} -60 2380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=ML1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2450 2 0 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2510 2 0 {name=l162 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} -20 2480 0 1 {name=l163 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 20 2480 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2480 0 0 {name=ML2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2450 2 0 {name=l165 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 440 2510 2 0 {name=l166 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 400 2480 0 1 {name=l167 sig_type=std_logic lab=QBD}
C {devices/lab_pin.sym} 440 2480 2 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 2480 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2450 2 0 {name=l169 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 860 2510 2 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2480 0 1 {name=l171 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 860 2480 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2480 0 0 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2450 2 0 {name=l173 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1280 2510 2 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 2480 0 1 {name=l175 sig_type=std_logic lab=QBD}
C {devices/lab_pin.sym} 1280 2480 2 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2480 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2450 2 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2510 2 0 {name=l178 sig_type=std_logic lab=SWN_G}
C {devices/lab_pin.sym} 1660 2480 0 1 {name=l179 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1700 2480 2 0 {name=l180 sig_type=std_logic lab=VDD}
T {SWN_G = QB or QBD. Weak pull-down 0.42/1.2 delays the fall, the overlap of the NMOS pair} 1720 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2480 0 0 {name=ML6 W=0.42 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2450 2 0 {name=l181 sig_type=std_logic lab=SWN_G}
C {devices/lab_pin.sym} 2120 2510 2 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 2480 0 1 {name=l183 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2120 2480 2 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2740 0 0 {name=MM1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2710 2 0 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2770 2 0 {name=l186 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} -20 2740 0 1 {name=l187 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 2740 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2740 0 0 {name=MM2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2710 2 0 {name=l189 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 440 2770 2 0 {name=l190 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 400 2740 0 1 {name=l191 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 440 2740 2 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 2740 0 0 {name=MM3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2710 2 0 {name=l193 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 2770 2 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2740 0 1 {name=l195 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 860 2740 2 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2740 0 0 {name=MM4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2710 2 0 {name=l197 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1280 2770 2 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 2740 0 1 {name=l199 sig_type=std_logic lab=QD}
C {devices/lab_pin.sym} 1280 2740 2 0 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2740 0 0 {name=MM5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2710 2 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2770 2 0 {name=l202 sig_type=std_logic lab=SWND_G}
C {devices/lab_pin.sym} 1660 2740 0 1 {name=l203 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1700 2740 2 0 {name=l204 sig_type=std_logic lab=VDD}
T {SWND_G = Q or QD} 1720 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2740 0 0 {name=MM6 W=0.42 L=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2710 2 0 {name=l205 sig_type=std_logic lab=SWND_G}
C {devices/lab_pin.sym} 2120 2770 2 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 2740 0 1 {name=l207 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2120 2740 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {CLOCK, LOW IN POWER-DOWN} -60 2980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3050 2 0 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 3110 2 0 {name=l210 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} -20 3080 0 1 {name=l211 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 20 3080 2 0 {name=l212 sig_type=std_logic lab=VDD}
T {CKN = NAND(Q, not PD)} 40 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3080 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3050 2 0 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 3110 2 0 {name=l214 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 400 3080 0 1 {name=l215 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 440 3080 2 0 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 3080 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3050 2 0 {name=l217 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 860 3110 2 0 {name=l218 sig_type=std_logic lab=CKN1}
C {devices/lab_pin.sym} 820 3080 0 1 {name=l219 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 860 3080 2 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3080 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3050 2 0 {name=l221 sig_type=std_logic lab=CKN1}
C {devices/lab_pin.sym} 1280 3110 2 0 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 3080 0 1 {name=l223 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1280 3080 2 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3080 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3050 2 0 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 3110 2 0 {name=l226 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1660 3080 0 1 {name=l227 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1700 3080 2 0 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3080 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3050 2 0 {name=l229 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2120 3110 2 0 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 3080 0 1 {name=l231 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2120 3080 2 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3340 0 0 {name=MP1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3310 2 0 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 3370 2 0 {name=l234 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -20 3340 0 1 {name=l235 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 20 3340 2 0 {name=l236 sig_type=std_logic lab=VDD}
T {50 fF and an inverter in 1 ns} 40 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3340 0 0 {name=MP2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3310 2 0 {name=l237 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 3370 2 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 3340 0 1 {name=l239 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 440 3340 2 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 3340 0 0 {name=MP3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3310 2 0 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 3370 2 0 {name=l242 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 820 3340 0 1 {name=l243 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 860 3340 2 0 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3340 0 0 {name=MP4 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3310 2 0 {name=l245 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1280 3370 2 0 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 3340 0 1 {name=l247 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1280 3340 2 0 {name=l248 sig_type=std_logic lab=VSS}
T {WIRE ESTIMATE} -60 3580 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 3680 0 0 {name=CWQ m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 3650 2 0 {name=l249 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 0 3710 2 0 {name=l250 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 3680 0 0 {name=CWQB m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 420 3650 2 0 {name=l251 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 420 3710 2 0 {name=l252 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 3680 0 0 {name=CWCLK m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 840 3650 2 0 {name=l253 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 840 3710 2 0 {name=l254 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 3680 0 0 {name=CWCLKB m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 3650 2 0 {name=l255 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1260 3710 2 0 {name=l256 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=R}
C {devices/opin.sym} -300 -300 0 0 {name=p5 lab=SWP_G}
C {devices/opin.sym} -300 -280 0 0 {name=p6 lab=SWPD_G}
C {devices/opin.sym} -300 -260 0 0 {name=p7 lab=SWN_G}
C {devices/opin.sym} -300 -240 0 0 {name=p8 lab=SWND_G}
C {devices/opin.sym} -300 -220 0 0 {name=p9 lab=CLK}
C {devices/opin.sym} -300 -200 0 0 {name=p10 lab=CLKB}
