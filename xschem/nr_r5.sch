v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 0 0 0 {name=l1 lab=VDD}
C {devices/iopin.sym} -700 30 0 0 {name=l2 lab=VSS}
C {devices/ipin.sym} -700 60 0 0 {name=l3 lab=PD}
C {devices/iopin.sym} -700 90 0 0 {name=l4 lab=NODE}
C {devices/ipin.sym} -700 120 0 0 {name=l5 lab=TRIM0}
C {devices/ipin.sym} -700 150 0 0 {name=l6 lab=TRIM1}
C {devices/ipin.sym} -700 180 0 0 {name=l7 lab=TRIM2}
C {devices/ipin.sym} -700 210 0 0 {name=l8 lab=TRIM3}
C {devices/ipin.sym} -700 240 0 0 {name=l9 lab=TRIM4}
C {devices/ipin.sym} -700 270 0 0 {name=l10 lab=TRIM5}
C {devices/ipin.sym} -700 300 0 0 {name=l11 lab=TRIM6}
C {devices/ipin.sym} -700 330 0 0 {name=l12 lab=TRIM7}
T {R_HP LEG} -60 -200 0 0 0.4 0.4 {}
T {Every unit of R_hp is res_high_po 1.41/2.56 (869 ohm, a quarter of it head), so every part carries the same head share. Width 1.41 keeps its poly capacitance off NODE} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RHB[133:0] W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l14 lab=NODE,hb[133:1]}
C {devices/lab_pin.sym} 0 30 0 0 {name=l15 lab=hb[133:1],hs[8]}
T {134 base units, so R_hp at code 0 is 0.58 of code 97} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RH7[127:0] W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l17 lab=hs[8],h7[127:1]}
C {devices/lab_pin.sym} 300 30 0 0 {name=l18 lab=h7[127:1],hs[7]}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RH6[63:0] W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l20 lab=hs[7],h6[63:1]}
C {devices/lab_pin.sym} 500 30 0 0 {name=l21 lab=h6[63:1],hs[6]}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RH5[31:0] W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l23 lab=hs[6],h5[31:1]}
C {devices/lab_pin.sym} 700 30 0 0 {name=l24 lab=h5[31:1],hs[5]}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RH4[15:0] W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l26 lab=hs[5],h4[15:1]}
C {devices/lab_pin.sym} 900 30 0 0 {name=l27 lab=h4[15:1],hs[4]}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RH3[7:0] W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l29 lab=hs[4],h3[7:1]}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l30 lab=h3[7:1],hs[3]}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RH2[3:0] W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l32 lab=hs[3],h2[3:1]}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l33 lab=h2[3:1],hs[2]}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RH1[1:0] W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l35 lab=hs[2],h1[1:1]}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l36 lab=h1[1:1],hs[1]}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=RH0 W=1.41 L=2.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l38 lab=hs[1]}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l39 lab=hs[0]}
T {bit n has 2^n units} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MBN[7:0] L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l40 lab=hs[8:1]}
C {devices/lab_pin.sym} 320 280 0 0 {name=l41 lab=hs[7:0]}
C {devices/lab_pin.sym} 280 250 0 0 {name=l42 lab=trimb[7:0]}
C {devices/lab_pin.sym} 320 250 0 0 {name=l43 lab=VSS}
T {bypass 72/0.15, at most 0.023 LSB of R_hp, so the 3 to 4 carry stays under 0.74% at ff_hot} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MCUTN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l44 lab=hs[0]}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 980 250 0 0 {name=l46 lab=pdb}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l47 lab=VSS}
T {cut 16/0.15, 0.08 LSB at ff_hot} 1040 300 0 0 0.2 0.2 {}
T {R_GP LEG} -60 500 0 0 0.4 0.4 {}
T {R_gp units are res_generic_po 0.5/19.12 (2076 ohm), k = 2.39 times the R_hp unit, from the minimax of I_ref over -40 to 85 C at tt} 0 560 0 0 0.2 0.2 {}
T {Width 0.5 keeps its poly capacitance off NODE. The 4 polycd width loss at ss and ff moves k by 6%} 0 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MCUTP L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 20 730 0 0 {name=l49 lab=gs[0]}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 lab=PD}
C {devices/lab_pin.sym} 20 700 0 0 {name=l51 lab=VDD}
T {cut 40/0.15, 0.05 LSB at ss_cold} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 900 0 0 {name=RG0 W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l52 lab=gs[0]}
C {devices/lab_pin.sym} 300 930 0 0 {name=l53 lab=gs[1]}
C {sky130_fd_pr/res_generic_po.sym} 500 900 0 0 {name=RG1[1:0] W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 870 0 0 {name=l54 lab=gs[1],g1[1:1]}
C {devices/lab_pin.sym} 500 930 0 0 {name=l55 lab=g1[1:1],gs[2]}
C {sky130_fd_pr/res_generic_po.sym} 700 900 0 0 {name=RG2[3:0] W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 870 0 0 {name=l56 lab=gs[2],g2[3:1]}
C {devices/lab_pin.sym} 700 930 0 0 {name=l57 lab=g2[3:1],gs[3]}
C {sky130_fd_pr/res_generic_po.sym} 900 900 0 0 {name=RG3[7:0] W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 870 0 0 {name=l58 lab=gs[3],g3[7:1]}
C {devices/lab_pin.sym} 900 930 0 0 {name=l59 lab=g3[7:1],gs[4]}
C {sky130_fd_pr/res_generic_po.sym} 1100 900 0 0 {name=RG4[15:0] W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l60 lab=gs[4],g4[15:1]}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l61 lab=g4[15:1],gs[5]}
C {sky130_fd_pr/res_generic_po.sym} 1300 900 0 0 {name=RG5[31:0] W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l62 lab=gs[5],g5[31:1]}
C {devices/lab_pin.sym} 1300 930 0 0 {name=l63 lab=g5[31:1],gs[6]}
C {sky130_fd_pr/res_generic_po.sym} 1500 900 0 0 {name=RG6[63:0] W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l64 lab=gs[6],g6[63:1]}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l65 lab=g6[63:1],gs[7]}
C {sky130_fd_pr/res_generic_po.sym} 1700 900 0 0 {name=RG7[127:0] W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l66 lab=gs[7],g7[127:1]}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l67 lab=g7[127:1],gs[8]}
C {sky130_fd_pr/res_generic_po.sym} 1900 900 0 0 {name=RGB[133:0] W=0.5 L=19.12 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l68 lab=gs[8],gb[133:1]}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l69 lab=gb[133:1],NODE}
T {bit n has 2^n units, base units at NODE} 300 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1150 0 0 {name=MBP7 L=0.18 W=200 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l70 lab=gs[7]}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l71 lab=gs[8]}
C {devices/lab_pin.sym} 280 1150 0 0 {name=l72 lab=TRIM7}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l73 lab=VDD}
T {bypass 200/0.18, its source sits up to 0.39 V below VDD at code 127} 340 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1150 0 0 {name=MBP6 L=0.18 W=100 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l74 lab=gs[6]}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l75 lab=gs[7]}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l76 lab=TRIM6}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l77 lab=VDD}
T {bypass 100/0.18, source up to 0.26 V down} 840 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1150 0 0 {name=MBP[5:0] L=0.18 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1120 0 0 {name=l78 lab=gs[5:0]}
C {devices/lab_pin.sym} 1320 1180 0 0 {name=l79 lab=gs[6:1]}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l80 lab=TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 1320 1150 0 0 {name=l81 lab=VDD}
T {bypass 80/0.18, source up to 0.15 V down. Every PMOS bypass stays under 0.042 LSB of R_gp at ss_cold, and L 0.18 keeps leakage near 0.01 nA/um at ff_hot} 1340 1200 0 0 0.2 0.2 {}
T {POLY CAPACITANCE OF R_GP} -60 1350 0 0 0.4 0.4 {}
T {Estimate, not a kit device. The kit's res_generic_po model has no parasitic capacitance, so 0.106 fF/um2 of poly over field oxide is taken over W (L + 2.08 um), as the kit does for res_high_po} 0 1400 0 0 0.2 0.2 {}
T {That is 1.12 fF a unit, lumped every 32 units at the middle of its group} 0 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1550 0 0 {name=CGB[3:0] m=1 value=38f footprint=1206 device="poly capacitance estimate"}
C {devices/lab_pin.sym} 0 1520 0 0 {name=l82 lab=gb[117],gb[84],gb[50],gb[17]}
C {devices/lab_pin.sym} 0 1580 0 0 {name=l83 lab=VSS}
T {base, 33.5 units each} 30 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1550 0 0 {name=CGT[7:0] m=1 value=36f footprint=1206 device="poly capacitance estimate"}
C {devices/lab_pin.sym} 400 1520 0 0 {name=l84 lab=g7[112],g7[80],g7[48],g7[16],g6[48],g6[16],g5[16],gs[4]}
C {devices/lab_pin.sym} 400 1580 0 0 {name=l85 lab=VSS}
T {bits 7 to 5, and bits 4 to 0 together at gs[4]} 430 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1550 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 800 1520 0 0 {name=l86 lab=NODE}
C {devices/lab_pin.sym} 800 1580 0 0 {name=l87 lab=VSS}
T {wire estimate} 830 1600 0 0 0.2 0.2 {}
T {TRIM AND PD INVERTERS} -60 1750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MPT[7:0] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l89 lab=trimb[7:0]}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l90 lab=TRIM7,TRIM6,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2050 0 0 {name=MNT[7:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l92 lab=trimb[7:0]}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l94 lab=TRIM7,TRIM6,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l95 lab=VSS}
T {TRIMn high opens both bypass switches of bit n. Minimum inverters, static} 40 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=MPPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l97 lab=pdb}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l98 lab=PD}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2050 0 0 {name=MNPD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2020 0 0 {name=l100 lab=pdb}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 580 2050 0 0 {name=l102 lab=PD}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l103 lab=VSS}
T {minimum inverter} 640 2100 0 0 0.2 0.2 {}
