v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE MIRROR MP0} -60 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP0A W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 110 2 0 {name=l2 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} -20 80 0 1 {name=l3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 80 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP0E W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=lMP0E_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 290 2 0 {name=lMP0E_2 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} -20 260 0 1 {name=lMP0E_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 260 2 0 {name=lMP0E_4 sig_type=std_logic lab=VDD}
T {eight units, 320 um2 a device for duty at ss_cold, 0.1 V overdrive} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 80 0 0 {name=MP0B W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 50 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 110 2 0 {name=l6 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} 400 80 0 1 {name=l7 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 80 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MP0F W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 2 0 {name=lMP0F_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 290 2 0 {name=lMP0F_2 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} 400 260 0 1 {name=lMP0F_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 260 2 0 {name=lMP0F_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 80 0 0 {name=MP0C W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 50 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 110 2 0 {name=l10 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} 820 80 0 1 {name=l11 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 80 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MP0G W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 2 0 {name=lMP0G_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 290 2 0 {name=lMP0G_2 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} 820 260 0 1 {name=lMP0G_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 260 2 0 {name=lMP0G_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 80 0 0 {name=MP0D W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 50 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 110 2 0 {name=l14 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} 1240 80 0 1 {name=l15 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1280 80 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=MP0H W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 2 0 {name=lMP0H_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 290 2 0 {name=lMP0H_2 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} 1240 260 0 1 {name=lMP0H_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1280 260 2 0 {name=lMP0H_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 80 0 0 {name=MP0K W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 50 2 0 {name=l17 sig_type=std_logic lab=NP0}
C {devices/lab_pin.sym} 1700 110 2 0 {name=l18 sig_type=std_logic lab=NODE}
C {devices/lab_pin.sym} 1660 80 0 1 {name=l19 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 80 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {cascode, keeps VDS as in MPC} 1720 120 0 0 0.2 0.2 {}
T {CHARGE MIRROR MPC} -60 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPCA W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 450 2 0 {name=l22 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} -20 420 0 1 {name=l23 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 420 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPCE W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=lMPCE_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 630 2 0 {name=lMPCE_2 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} -20 600 0 1 {name=lMPCE_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 600 2 0 {name=lMPCE_4 sig_type=std_logic lab=VDD}
T {320 um2 a device, 0.5% pair sigma} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 420 0 0 {name=MPCB W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 390 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 450 2 0 {name=l26 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} 400 420 0 1 {name=l27 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 420 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=MPCF W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 570 2 0 {name=lMPCF_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 630 2 0 {name=lMPCF_2 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} 400 600 0 1 {name=lMPCF_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 600 2 0 {name=lMPCF_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 420 0 0 {name=MPCC W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 390 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 450 2 0 {name=l30 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} 820 420 0 1 {name=l31 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 420 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MPCG W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 2 0 {name=lMPCG_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 630 2 0 {name=lMPCG_2 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} 820 600 0 1 {name=lMPCG_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 600 2 0 {name=lMPCG_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 420 0 0 {name=MPCD W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 390 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 450 2 0 {name=l34 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} 1240 420 0 1 {name=l35 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1280 420 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=MPCH W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 2 0 {name=lMPCH_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 630 2 0 {name=lMPCH_2 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} 1240 600 0 1 {name=lMPCH_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1280 600 2 0 {name=lMPCH_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 420 0 0 {name=MPCK W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 390 2 0 {name=l37 sig_type=std_logic lab=NPC}
C {devices/lab_pin.sym} 1700 450 2 0 {name=l38 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1660 420 0 1 {name=l39 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 420 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {low-voltage cascode} 1720 460 0 0 0.2 0.2 {}
T {DISCHARGE FEED MPN} -60 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MPNA W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 790 2 0 {name=l42 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} -20 760 0 1 {name=l43 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 760 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=MPNE W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 2 0 {name=lMPNE_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 970 2 0 {name=lMPNE_2 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} -20 940 0 1 {name=lMPNE_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 940 2 0 {name=lMPNE_4 sig_type=std_logic lab=VDD}
T {copy of MPC, feeds the NMOS diode} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 760 0 0 {name=MPNB W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 790 2 0 {name=l46 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} 400 760 0 1 {name=l47 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 760 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 940 0 0 {name=MPNF W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 910 2 0 {name=lMPNF_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 970 2 0 {name=lMPNF_2 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} 400 940 0 1 {name=lMPNF_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 940 2 0 {name=lMPNF_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 760 0 0 {name=MPNC W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 730 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 790 2 0 {name=l50 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} 820 760 0 1 {name=l51 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 760 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 940 0 0 {name=MPNG W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 910 2 0 {name=lMPNG_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 970 2 0 {name=lMPNG_2 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} 820 940 0 1 {name=lMPNG_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 940 2 0 {name=lMPNG_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 760 0 0 {name=MPND W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 730 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 790 2 0 {name=l54 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} 1240 760 0 1 {name=l55 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1280 760 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 940 0 0 {name=MPNH W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 910 2 0 {name=lMPNH_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 970 2 0 {name=lMPNH_2 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} 1240 940 0 1 {name=lMPNH_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1280 940 2 0 {name=lMPNH_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 760 0 0 {name=MPNK W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 730 2 0 {name=l57 sig_type=std_logic lab=NPN}
C {devices/lab_pin.sym} 1700 790 2 0 {name=l58 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 1660 760 0 1 {name=l59 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 760 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {cascode as MPCK} 1720 800 0 0 0.2 0.2 {}
T {NMOS MIRROR MND MNC} -60 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNDK W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l61 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l62 sig_type=std_logic lab=NND}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l63 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {diode gate taken above its cascode} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MNDA W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 2 0 {name=l65 sig_type=std_logic lab=NND}
C {devices/lab_pin.sym} 440 1130 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l67 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 440 1100 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=MNDC W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1250 2 0 {name=lMNDC_1 sig_type=std_logic lab=NND}
C {devices/lab_pin.sym} 440 1310 2 0 {name=lMNDC_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1280 0 1 {name=lMNDC_3 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 440 1280 2 0 {name=lMNDC_4 sig_type=std_logic lab=VSS}
T {four units, 140 um2 a device for duty at ss_cold} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MNDB W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 2 0 {name=l69 sig_type=std_logic lab=NND}
C {devices/lab_pin.sym} 860 1130 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l71 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 860 1100 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=MNDD W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1250 2 0 {name=lMNDD_1 sig_type=std_logic lab=NND}
C {devices/lab_pin.sym} 860 1310 2 0 {name=lMNDD_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1280 0 1 {name=lMNDD_3 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 860 1280 2 0 {name=lMNDD_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MNCA W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1070 2 0 {name=l73 sig_type=std_logic lab=NNC}
C {devices/lab_pin.sym} 1280 1130 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=l75 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 1280 1100 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1280 0 0 {name=MNCC W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1250 2 0 {name=lMNCC_1 sig_type=std_logic lab=NNC}
C {devices/lab_pin.sym} 1280 1310 2 0 {name=lMNCC_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1280 0 1 {name=lMNCC_3 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 1280 1280 2 0 {name=lMNCC_4 sig_type=std_logic lab=VSS}
T {discharge mirror, matched to MND} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MNCB W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 2 0 {name=l77 sig_type=std_logic lab=NNC}
C {devices/lab_pin.sym} 1700 1130 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 1100 0 1 {name=l79 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 1700 1100 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1280 0 0 {name=MNCD W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1250 2 0 {name=lMNCD_1 sig_type=std_logic lab=NNC}
C {devices/lab_pin.sym} 1700 1310 2 0 {name=lMNCD_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 1280 0 1 {name=lMNCD_3 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 1700 1280 2 0 {name=lMNCD_4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MNCK W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 2 0 {name=l81 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 2120 1130 2 0 {name=l82 sig_type=std_logic lab=NNC}
C {devices/lab_pin.sym} 2080 1100 0 1 {name=l83 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2120 1100 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {cascode, holds MNC drain near 0.18 V} 2140 1140 0 0 0.2 0.2 {}
T {SWITCH PAIRS} -60 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=SWP W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 2 0 {name=l85 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l86 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l87 sig_type=std_logic lab=SWP_G}
C {devices/lab_pin.sym} 20 1440 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {LVT, passes VL at ss_cold} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1440 0 0 {name=SWPD W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1410 2 0 {name=l89 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 440 1470 2 0 {name=l90 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 400 1440 0 1 {name=l91 sig_type=std_logic lab=SWPD_G}
C {devices/lab_pin.sym} 440 1440 2 0 {name=l92 sig_type=std_logic lab=VDD}
T {twin of SWP into VMID} 460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1440 0 0 {name=SWN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1410 2 0 {name=l93 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 860 1470 2 0 {name=l94 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 820 1440 0 1 {name=l95 sig_type=std_logic lab=SWN_G}
C {devices/lab_pin.sym} 860 1440 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {discharge switch, min length for low charge} 880 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1440 0 0 {name=SWND W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1410 2 0 {name=l97 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1280 1470 2 0 {name=l98 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1240 1440 0 1 {name=l99 sig_type=std_logic lab=SWND_G}
C {devices/lab_pin.sym} 1280 1440 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {twin of SWN into VMID} 1300 1480 0 0 0.2 0.2 {}
T {RAMP CAPACITOR} -60 1680 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1780 0 0 {name=CR1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1750 2 0 {name=l101 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 0 1810 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {4 x 1.25 pF, top plate on TRI} 40 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1780 0 0 {name=CR2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1750 2 0 {name=l103 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 420 1810 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1780 0 0 {name=CR3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1750 2 0 {name=l105 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 840 1810 2 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1780 0 0 {name=CR4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1750 2 0 {name=l107 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 1260 1810 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {POWER-DOWN} -60 2020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MTRI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2090 2 0 {name=l109 sig_type=std_logic lab=TRI}
C {devices/lab_pin.sym} 20 2150 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 2120 0 1 {name=l111 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 2120 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {holds TRI at VSS} 40 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2120 0 0 {name=MNDG W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2090 2 0 {name=l113 sig_type=std_logic lab=NDG}
C {devices/lab_pin.sym} 440 2150 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 2120 0 1 {name=l115 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 2120 2 0 {name=l116 sig_type=std_logic lab=VSS}
T {turns MNC off} 460 2160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -300 -440 0 0 {name=p13 lab=FSEL}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=VGP}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=VCP}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=VCN}
C {devices/iopin.sym} -300 -280 0 0 {name=p6 lab=NODE}
C {devices/ipin.sym} -300 -260 0 0 {name=p7 lab=SWP_G}
C {devices/ipin.sym} -300 -240 0 0 {name=p8 lab=SWPD_G}
C {devices/ipin.sym} -300 -220 0 0 {name=p9 lab=SWN_G}
C {devices/ipin.sym} -300 -200 0 0 {name=p10 lab=SWND_G}
C {devices/iopin.sym} -300 -180 0 0 {name=p11 lab=VMID}
C {devices/iopin.sym} -300 -160 0 0 {name=p12 lab=TRI}
