v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -160 1000 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} 430 880 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -160 830 0 0 {name=p3 lab=FSEL}
C {devices/ipin.sym} -160 300 0 0 {name=p4 lab=VGP}
C {devices/ipin.sym} -160 400 0 0 {name=p5 lab=VCP}
C {devices/ipin.sym} -160 610 0 0 {name=p6 lab=VCN}
C {devices/iopin.sym} 220 560 1 0 {name=p7 lab=NODE}
C {devices/ipin.sym} 2340 600 0 0 {name=p8 lab=SWP_G}
C {devices/ipin.sym} 1990 600 0 0 {name=p9 lab=SWPD_G}
C {devices/ipin.sym} 2340 780 0 0 {name=p10 lab=SWN_G}
C {devices/ipin.sym} 1990 780 0 0 {name=p11 lab=SWND_G}
C {devices/iopin.sym} 1990 690 0 0 {name=p12 lab=VMID}
C {devices/iopin.sym} 2900 690 2 0 {name=p13 lab=TRI}
N -160 0 220 0 {lab=}
N 220 0 670 0 {lab=}
N 670 0 1120 0 {lab=}
N 1120 0 1570 0 {lab=}
N -160 1000 120 1000 {lab=}
N 120 1000 510 1000 {lab=}
N 510 1000 670 1000 {lab=}
N 670 1000 1120 1000 {lab=}
N 1120 1000 1570 1000 {lab=}
N 1570 1000 2620 1000 {lab=}
N 2620 1000 2750 1000 {lab=}
N 220 70 220 0 {lab=}
N 180 100 140 100 {lab=}
N 220 100 260 100 {lab=}
N 220 130 220 170 {lab=}
N 220 170 220 210 {lab=}
N 220 240 260 240 {lab=}
N 180 240 180 300 {lab=}
N 220 270 220 350 {lab=}
N 220 350 220 440 {lab=}
N 670 70 670 0 {lab=}
N 630 100 590 100 {lab=}
N 670 100 710 100 {lab=}
N 670 130 670 170 {lab=}
N 670 170 670 210 {lab=}
N 670 240 710 240 {lab=}
N 630 240 630 300 {lab=}
N 670 270 670 350 {lab=}
N 670 350 670 440 {lab=}
N 1120 70 1120 0 {lab=}
N 1080 100 1040 100 {lab=}
N 1120 100 1160 100 {lab=}
N 1120 130 1120 170 {lab=}
N 1120 170 1120 210 {lab=}
N 1120 240 1160 240 {lab=}
N 1080 240 1080 300 {lab=}
N 1570 70 1570 0 {lab=}
N 1530 100 1490 100 {lab=}
N 1570 100 1610 100 {lab=}
N 1570 130 1570 170 {lab=}
N 1570 170 1570 210 {lab=}
N 1570 240 1610 240 {lab=}
N 1530 240 1530 300 {lab=}
N 1120 270 1120 360 {lab=}
N 1120 360 1120 440 {lab=}
N 1570 270 1570 360 {lab=}
N 1570 360 1370 360 {lab=}
N 1370 360 1120 360 {lab=}
N -160 300 180 300 {lab=}
N 180 300 630 300 {lab=}
N 630 300 1080 300 {lab=}
N 1080 300 1530 300 {lab=}
N 180 470 180 400 {lab=}
N 220 470 260 470 {lab=}
N 630 470 630 400 {lab=}
N 670 470 710 470 {lab=}
N 1080 470 1080 400 {lab=}
N 1120 470 1160 470 {lab=}
N -160 400 180 400 {lab=}
N 180 400 630 400 {lab=}
N 630 400 1080 400 {lab=}
N 220 500 220 560 {lab=}
N 670 500 670 560 {lab=}
N 670 560 670 630 {lab=}
N 670 560 560 560 {lab=}
N 560 560 560 660 {lab=}
N 560 660 560 750 {lab=}
N 1120 500 1120 540 {lab=}
N 1120 540 1570 540 {lab=}
N 1570 540 2070 540 {lab=}
N 2070 540 2420 540 {lab=}
N 2070 540 2070 570 {lab=}
N 2420 540 2420 570 {lab=}
N 630 660 630 610 {lab=}
N 670 660 710 660 {lab=}
N 1080 660 1080 610 {lab=}
N 1120 660 1160 660 {lab=}
N -160 610 630 610 {lab=}
N 630 610 1080 610 {lab=}
N 670 690 670 730 {lab=}
N 670 730 670 770 {lab=}
N 1120 690 1120 720 {lab=}
N 1120 720 1120 770 {lab=}
N 1570 770 1570 720 {lab=}
N 1570 720 1370 720 {lab=}
N 1370 720 1120 720 {lab=}
N 1120 630 1120 590 {lab=}
N 1120 590 1570 590 {lab=}
N 1570 590 1850 590 {lab=}
N 1850 590 1850 860 {lab=}
N 1850 860 2070 860 {lab=}
N 2070 860 2420 860 {lab=}
N 2070 860 2070 810 {lab=}
N 2420 860 2420 810 {lab=}
N 630 800 630 750 {lab=}
N 670 800 710 800 {lab=}
N 670 830 670 860 {lab=}
N 670 860 670 890 {lab=}
N 630 920 590 920 {lab=}
N 670 920 710 920 {lab=}
N 670 950 670 1000 {lab=}
N 1080 800 1080 750 {lab=}
N 1120 800 1160 800 {lab=}
N 1120 830 1120 860 {lab=}
N 1120 860 1120 890 {lab=}
N 1080 920 1040 920 {lab=}
N 1120 920 1160 920 {lab=}
N 1120 950 1120 1000 {lab=}
N 1530 800 1530 750 {lab=}
N 1570 800 1610 800 {lab=}
N 1570 830 1570 860 {lab=}
N 1570 860 1570 890 {lab=}
N 1530 920 1490 920 {lab=}
N 1570 920 1610 920 {lab=}
N 1570 950 1570 1000 {lab=}
N 510 750 560 750 {lab=}
N 560 750 630 750 {lab=}
N 630 750 1080 750 {lab=}
N 1080 750 1530 750 {lab=}
N 510 850 510 750 {lab=}
N 510 910 510 1000 {lab=}
N 470 880 430 880 {lab=}
N 510 880 550 880 {lab=}
N 2620 690 2620 850 {lab=}
N 2620 910 2620 1000 {lab=}
N 2580 880 2540 880 {lab=}
N 2620 880 2660 880 {lab=}
N 2030 600 1990 600 {lab=}
N 2070 600 2110 600 {lab=}
N 2380 600 2340 600 {lab=}
N 2420 600 2460 600 {lab=}
N 2030 780 1990 780 {lab=}
N 2070 780 2110 780 {lab=}
N 2380 780 2340 780 {lab=}
N 2420 780 2460 780 {lab=}
N 2070 630 2070 690 {lab=}
N 2070 690 2070 750 {lab=}
N 2070 690 1990 690 {lab=}
N 2420 630 2420 690 {lab=}
N 2420 690 2420 750 {lab=}
N 2420 690 2620 690 {lab=}
N 2620 690 2750 690 {lab=}
N 2750 690 2900 690 {lab=}
N 2750 690 2750 730 {lab=}
N 2750 790 2750 1000 {lab=}
N 120 730 120 700 {lab=}
N 120 760 160 760 {lab=}
N 120 900 160 900 {lab=}
N 120 930 120 1000 {lab=}
N 120 790 120 830 {lab=}
N 120 830 120 870 {lab=}
N 120 830 220 830 {lab=}
N 80 760 60 760 {lab=}
N 60 760 60 830 {lab=}
N 60 830 60 900 {lab=}
N 60 900 80 900 {lab=}
N -160 830 60 830 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP0S[7:0] W=4 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 100 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 220 170 0 0 {name=l3 sig_type=std_logic lab=SP0[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MP0[7:0] W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 240 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 220 350 0 0 {name=l5 sig_type=std_logic lab=NP0}
C {sky130_fd_pr/pfet_01v8.sym} 650 100 0 0 {name=MPNS[7:0] W=4 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 710 100 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 670 170 0 0 {name=l8 sig_type=std_logic lab=SPN[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 650 240 0 0 {name=MPN[7:0] W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 710 240 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 670 350 0 0 {name=l10 sig_type=std_logic lab=NPN}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MPCS[7:0] W=4 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1120 170 0 0 {name=l13 sig_type=std_logic lab=SPC[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1100 240 0 0 {name=MPC[7:0] W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 240 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1550 100 0 0 {name=MPFS[7:0] W=4 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1490 100 0 1 {name=l15 sig_type=std_logic lab=FSELB}
C {devices/lab_pin.sym} 1610 100 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1570 170 0 0 {name=l17 sig_type=std_logic lab=SPF[7:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1550 240 0 0 {name=MPF[7:0] W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1610 240 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1370 360 3 0 {name=l19 sig_type=std_logic lab=NPC}
C {sky130_fd_pr/pfet_01v8.sym} 200 470 0 0 {name=MP0K W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 470 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 470 0 0 {name=MPNK W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 710 470 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 470 0 0 {name=MPCK W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 470 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 560 660 0 1 {name=l23 sig_type=std_logic lab=NDG}
C {devices/lab_wire.sym} 1570 540 3 0 {name=l24 sig_type=std_logic lab=XP}
C {sky130_fd_pr/nfet_01v8.sym} 650 660 0 0 {name=MNDK W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 710 660 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 660 0 0 {name=MNCK W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 660 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 670 730 0 0 {name=l27 sig_type=std_logic lab=NND}
C {devices/lab_wire.sym} 1370 720 3 0 {name=l28 sig_type=std_logic lab=NNC}
C {devices/lab_wire.sym} 1570 590 3 0 {name=l29 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 650 800 0 0 {name=MND[3:0] W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 710 800 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 670 860 0 0 {name=l31 sig_type=std_logic lab=SND[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 650 920 0 0 {name=MNDS[3:0] W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 920 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 710 920 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MNC[3:0] W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 800 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1120 860 0 0 {name=l35 sig_type=std_logic lab=SNC[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1100 920 0 0 {name=MNCS[3:0] W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 920 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 920 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 800 0 0 {name=MNF[3:0] W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1610 800 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1570 860 0 0 {name=l39 sig_type=std_logic lab=SNF[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1550 920 0 0 {name=MNFS[3:0] W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1490 920 0 1 {name=l40 sig_type=std_logic lab=FSEL}
C {devices/lab_pin.sym} 1610 920 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 490 880 0 0 {name=MNDG W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 880 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 880 0 0 {name=MTRI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 880 0 1 {name=l43 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2660 880 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 600 0 0 {name=SWPD W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2110 600 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=SWP W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 600 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2050 780 0 0 {name=SWND W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2110 780 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=SWN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 780 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 760 0 0 {name=CR[3:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 760 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 700 3 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 760 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 900 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 830 2 0 {name=l52 sig_type=std_logic lab=FSELB}
T {PMOS MIRRORS, EACH UNIT WITH ITS SOURCE SWITCH} 140 -110 0 0 0.4 0.4 {}
T {NMOS MIRRORS, EACH UNIT WITH ITS SOURCE SWITCH} 590 1040 0 0 0.4 0.4 {}
T {SWITCH PAIRS} 1990 470 0 0 0.4 0.4 {}
T {RAMP CAPACITOR} 2690 470 0 0 0.4 0.4 {}
T {FSEL INVERTER} -100 1040 0 0 0.4 0.4 {}
T {source switch, tied on. 4/0.25 drops
0.5 mV at 0.29 uA (ss_cold), the same
in every unit, so every ratio holds over
corners. Kept small because it moves
VGP and every bias taken from it.
pfet_01v8: LVT would leak 0.1 uA at ff_hot} 295 50 0 0 0.2 0.2 {}
T {source switch, tied on, as MP0S} 745 85 0 0 0.2 0.2 {}
T {source switch, tied on, as MP0S} 1195 85 0 0 0.2 0.2 {}
T {source switch as MP0S, from FSELB.
Off, it leaks 8 pA a unit at ff_hot,
so MPF carries nothing} 1645 70 0 0 0.2 0.2 {}
T {reference, 8 units 10/4, 320 um2 a
mirror for duty at ss_cold, 0.1 V
overdrive. Drain to NODE} 295 215 0 0 0.2 0.2 {}
T {copy of MPC, feeds the NMOS diode} 745 225 0 0 0.2 0.2 {}
T {charge, 8 units as MP0,
0.5% pair sigma} 1195 220 0 0 0.2 0.2 {}
T {fast mode, equal to MPC, so FSEL
doubles the charge current exactly.
Drains join MPC's under MPCK} 1645 215 0 0 0.2 0.2 {}
T {cascode, keeps VDS as in MPC} 295 460 0 0 0.2 0.2 {}
T {cascode as MPCK} 745 460 0 0 0.2 0.2 {}
T {low-voltage cascode, carries
MPC and MPF, XP stays small} 1195 450 0 0 0.2 0.2 {}
T {cascode 4/1} 745 650 0 0 0.2 0.2 {}
T {cascode, holds NNC near 0.18 V,
carries MNC and MNF} 1195 640 0 0 0.2 0.2 {}
T {diode, 4 units 7/5, 140 um2 a mirror
for duty at ss_cold, gate taken
above its cascode} 745 775 0 0 0.2 0.2 {}
T {discharge, matched to MND} 1195 790 0 0 0.2 0.2 {}
T {fast mode, equal to MNC} 1645 790 0 0 0.2 0.2 {}
T {source switch, tied on. 2/0.5 drops
0.5 mV at 0.57 uA (ss_cold), the same
in every unit} 745 895 0 0 0.2 0.2 {}
T {source switch, tied on, as MNDS} 1195 905 0 0 0.2 0.2 {}
T {source switch as MNDS, from FSEL.
Off, it leaks 14 pA a unit at ff_hot} 1645 895 0 0 0.2 0.2 {}
T {twin of SWP into VMID} 2145 590 0 0 0.2 0.2 {}
T {LVT, passes VL at ss_cold} 2495 590 0 0 0.2 0.2 {}
T {twin of SWN into VMID} 2145 770 0 0 0.2 0.2 {}
T {discharge switch, minimum
length for low charge} 2495 765 0 0 0.2 0.2 {}
T {4 x 1.25 pF, top plate on TRI} 2780 750 0 0 0.2 0.2 {}
T {holds TRI at VSS in PD} 2695 870 0 0 0.2 0.2 {}
T {turns the NMOS
mirrors off in PD} 350 945 0 0 0.2 0.2 {}
T {minimum size, drives the
eight MPF switch gates} 215 730 0 0 0.2 0.2 {}
T {as MINVP} 215 890 0 0 0.2 0.2 {}
