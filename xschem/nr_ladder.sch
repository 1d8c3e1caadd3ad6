v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 160 -30 0 1 {name=l1 lab=VDD}
C {devices/iopin.sym} -20 1760 0 0 {name=l2 lab=VSS}
C {devices/ipin.sym} 540 1560 0 0 {name=l3 lab=PD}
C {devices/ipin.sym} 820 160 0 0 {name=l4 lab=FSEL}
C {devices/opin.sym} 560 490 0 0 {name=l5 lab=VH_R}
C {devices/opin.sym} 560 750 0 0 {name=l6 lab=VM_R}
C {devices/opin.sym} 560 1210 0 0 {name=l7 lab=VL_R}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=R2 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R3 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R4 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RS1 W=1 L=4.32 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RS2 W=1 L=4.32 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R5 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R6 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R7 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R8 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R9 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R10 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R11 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R12 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RS3 W=1 L=4.32 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RS4 W=1 L=4.32 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1280 0 0 {name=R13 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1360 0 0 {name=R14 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=R15 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1520 0 0 {name=R16 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -120 0 0 {name=RD1 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=RD2 W=1 L=114.1 model=res_high_po spiceprefix=X mult=1}
T {dummy} -90 -130 0 0 0.2 0.2 {}
T {dummy} -90 1670 0 0 0.2 0.2 {}
T {R1 to R16: 16 units 1/114.1, 37.4 kOhm at tt,} -560 -20 0 0 0.2 0.2 {}
T {four equal sections, 3.0 uA at 1.8 V with RS} -560 0 0 0 0.2 0.2 {}
T {RS1 to RS4: four equal units 1/4.32, 1.78 kOhm.} -560 340 0 0 0.2 0.2 {}
T {Each fast tap sits RS/(16 R + 4 RS) = 0.294% of VDD} -560 360 0 0 0.2 0.2 {}
T {inside its slow tap, s (tdH + tdL)/2 at tt.} -560 380 0 0 0.2 0.2 {}
T {A shift this small cannot be a main unit. Two RS} -560 400 0 0 0.2 0.2 {}
T {on each side keep the slow taps at exactly 3/4 and} -560 420 0 0 0.2 0.2 {}
T {1/4 and VM_R at 1/2 whatever RS is. The larger head} -560 440 0 0 0.2 0.2 {}
T {share of RS moves the shift by under 1% of itself.} -560 460 0 0 0.2 0.2 {}
T {RS3 and RS4: as RS1 and RS2} -560 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 380 0 0 {name=MHS W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 380 0 0 {name=l8 lab=FSEL}
C {devices/lab_pin.sym} 200 380 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 460 0 0 {name=MHF W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 460 0 0 {name=l10 lab=FSELB}
C {devices/lab_pin.sym} 320 460 0 1 {name=l11 lab=VDD}
T {MHS, MHF: pfet_01v8_lvt 1/0.35. At 0.75 VDD only a PMOS} 600 400 0 0 0.2 0.2 {}
T {turns on: |VGS| 1.2 V at ss_cold against a 0.63 V threshold} 600 420 0 0 0.2 0.2 {}
T {(body effect included). Gate current only, so no DC error.} 600 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 1100 0 0 {name=MLF W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 1100 0 0 {name=l12 lab=FSEL}
C {devices/lab_pin.sym} 200 1100 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1180 0 0 {name=MLS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l14 lab=FSELB}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l15 lab=VSS}
T {MLS, MLF: nfet_01v8 1/0.15. At 0.25 VDD and ss_cold VGS is 1.2 V} 600 1120 0 0 0.2 0.2 {}
T {against a 0.91 V threshold (body effect included).} 600 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 520 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 500 550 0 1 {name=l16 lab=VSS}
T {wire estimate} 515 515 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 780 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 500 810 0 1 {name=l17 lab=VSS}
T {wire estimate} 515 775 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1240 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l18 lab=VSS}
T {wire estimate} 515 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MFP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MFN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 920 100 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 920 250 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 920 220 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 980 160 0 1 {name=l23 lab=FSELB}
T {FSEL inverter, minimum size} 1000 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 1580 0 0 {name=MFOOT W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 1580 0 0 {name=l24 lab=pdb}
C {devices/lab_pin.sym} 200 1610 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 200 1580 0 1 {name=l26 lab=VSS}
T {W/L 20/0.15, 37 ohm at ss_cold,} 220 1620 0 0 0.2 0.2 {}
T {VL_R ratio moves 0.02%} 220 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1500 0 0 {name=MPPD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 1620 0 0 {name=MNPD W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1470 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 640 1500 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 640 1650 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 640 1620 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 700 1560 0 1 {name=l31 lab=pdb}
T {PD inverter, the footer opens in PD} 720 1500 0 0 0.2 0.2 {}
N 0 30 0 50 {lab=s0_1}
N 0 110 0 130 {lab=s0_2}
N 0 190 0 210 {lab=s0_3}
N 0 270 0 290 {lab=s0_4}
N 0 350 0 370 {lab=tap_hs}
N 0 430 0 450 {lab=tap_hf}
N 0 510 0 530 {lab=s1_1}
N 0 590 0 610 {lab=s1_2}
N 0 670 0 690 {lab=s1_3}
N 0 750 0 770 {lab=VM_R}
N 0 830 0 850 {lab=s2_1}
N 0 910 0 930 {lab=s2_2}
N 0 990 0 1010 {lab=s2_3}
N 0 1070 0 1090 {lab=tap_lf}
N 0 1150 0 1170 {lab=tap_ls}
N 0 1230 0 1250 {lab=s3_0}
N 0 1310 0 1330 {lab=s3_1}
N 0 1390 0 1410 {lab=s3_2}
N 0 1470 0 1490 {lab=s3_3}
N 0 -150 0 -90 {lab=VSS}
N 0 -90 -20 -90 {lab=VSS}
N 0 1650 0 1710 {lab=VSS}
N 0 1650 -20 1650 {lab=VSS}
N -20 -120 -20 0 {lab=VSS}
N -20 0 -20 80 {lab=VSS}
N -20 80 -20 160 {lab=VSS}
N -20 160 -20 240 {lab=VSS}
N -20 240 -20 320 {lab=VSS}
N -20 320 -20 400 {lab=VSS}
N -20 400 -20 480 {lab=VSS}
N -20 480 -20 560 {lab=VSS}
N -20 560 -20 640 {lab=VSS}
N -20 640 -20 720 {lab=VSS}
N -20 720 -20 800 {lab=VSS}
N -20 800 -20 880 {lab=VSS}
N -20 880 -20 960 {lab=VSS}
N -20 960 -20 1040 {lab=VSS}
N -20 1040 -20 1120 {lab=VSS}
N -20 1120 -20 1200 {lab=VSS}
N -20 1200 -20 1280 {lab=VSS}
N -20 1280 -20 1360 {lab=VSS}
N -20 1360 -20 1440 {lab=VSS}
N -20 1440 -20 1520 {lab=VSS}
N -20 1520 -20 1680 {lab=VSS}
N -20 1680 -20 1760 {lab=VSS}
N 0 -30 160 -30 {lab=VDD}
N 0 350 200 350 {lab=tap_hs}
N 0 430 320 430 {lab=tap_hf}
N 200 410 440 410 {lab=VH_R}
N 440 410 440 490 {lab=VH_R}
N 320 490 440 490 {lab=VH_R}
N 440 490 500 490 {lab=VH_R}
N 500 490 560 490 {lab=VH_R}
N 0 1070 200 1070 {lab=tap_lf}
N 0 1150 320 1150 {lab=tap_ls}
N 200 1130 440 1130 {lab=VL_R}
N 440 1130 440 1210 {lab=VL_R}
N 320 1210 440 1210 {lab=VL_R}
N 440 1210 500 1210 {lab=VL_R}
N 500 1210 560 1210 {lab=VL_R}
N 0 750 500 750 {lab=VM_R}
N 500 750 560 750 {lab=VM_R}
N 880 100 880 160 {lab=FSEL}
N 880 160 880 220 {lab=FSEL}
N 820 160 880 160 {lab=FSEL}
N 920 130 920 160 {lab=FSELB}
N 920 160 920 190 {lab=FSELB}
N 920 160 980 160 {lab=FSELB}
N 0 1550 200 1550 {lab=foot}
N 600 1500 600 1560 {lab=PD}
N 600 1560 600 1620 {lab=PD}
N 540 1560 600 1560 {lab=PD}
N 640 1530 640 1560 {lab=pdb}
N 640 1560 640 1590 {lab=pdb}
N 640 1560 700 1560 {lab=pdb}
