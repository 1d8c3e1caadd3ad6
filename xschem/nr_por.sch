v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} 40 -40 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} 800 -740 0 0 {name=p2 lab=PD}
C {devices/opin.sym} 2960 -500 0 0 {name=p3 lab=RESETB}
T {SENSE NETWORK} 60 -1000 0 0 0.4 0.4 {}
T {POWER-DOWN INVERTER} 780 -1000 0 0 0.4 0.4 {}
T {COMPARATOR} 1220 -1000 0 0 0.4 0.4 {}
T {OUTPUT} 1800 -1000 0 0 0.4 0.4 {}
T {BLANKING AFTER POWER-DOWN} 60 20 0 0 0.4 0.4 {}
T {SUPPLY QUALIFIER} 940 20 0 0 0.4 0.4 {}
N 40 -900 720 -900 {lab=VDD}
N 720 -900 920 -900 {lab=VDD}
N 920 -900 1420 -900 {lab=VDD}
N 1420 -900 1860 -900 {lab=VDD}
N 1860 -900 2220 -900 {lab=VDD}
N 40 -40 720 -40 {lab=VSS}
N 720 -40 920 -40 {lab=VSS}
N 920 -40 1220 -40 {lab=VSS}
N 1220 -40 1500 -40 {lab=VSS}
N 1500 -40 1860 -40 {lab=VSS}
N 1860 -40 2220 -40 {lab=VSS}
N 2220 -40 2420 -40 {lab=VSS}
N 2420 -40 2620 -40 {lab=VSS}
C {devices/lab_pin.sym} 40 100 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 640 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 40 100 1100 100 {lab=VDD}
N 1100 100 1260 100 {lab=VDD}
N 40 640 240 640 {lab=VSS}
N 240 640 440 640 {lab=VSS}
N 440 640 600 640 {lab=VSS}
N 600 640 760 640 {lab=VSS}
N 760 640 1100 640 {lab=VSS}
N 1100 640 1260 640 {lab=VSS}
T {Every resistor is one res_high_po unit of 100 kOhm
(W=0.35, L=100), strung in instance arrays} 60 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 -700 0 0 {name=RA[1:40] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -730 0 0 {name=l3 sig_type=std_logic lab=VDD,ra[1:39]}
C {devices/lab_pin.sym} 240 -670 0 0 {name=l4 sig_type=std_logic lab=ra[1:39],E1}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {40 units, VDD to E1} 260 -650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -560 0 0 {name=l6 sig_type=std_logic lab=E1}
N 240 -560 240 -490 {lab=E1}
N 240 -490 240 -420 {lab=E1}
N 80 -490 240 -490 {lab=E1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -520 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -550 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {8 fF, helps E1
follow a fast ramp} 40 -620 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 -460 0 0 {name=CWE1 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {wire estimate} 20 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 260 -390 0 1 {name=QA model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -360 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {1 unit} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -800 0 0 {name=RH[1:3] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l10 sig_type=std_logic lab=VDD,rh[1:2]}
C {devices/lab_pin.sym} 520 -770 0 0 {name=l11 sig_type=std_logic lab=rh[1:2],HYST}
C {devices/lab_pin.sym} 500 -800 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {3 units, shorted once released,
75 to 90 mV of hysteresis} 360 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -680 0 0 {name=RB[1:29] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -710 0 0 {name=l13 sig_type=std_logic lab=HYST,rb[1:28]}
C {devices/lab_pin.sym} 520 -650 0 0 {name=l14 sig_type=std_logic lab=rb[1:28],SENSE}
C {devices/lab_pin.sym} 500 -680 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {29 units} 540 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -560 0 0 {name=RC[1:3] W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -590 0 0 {name=l16 sig_type=std_logic lab=SENSE,rc[1:2]}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l17 sig_type=std_logic lab=rc[1:2],E16}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {3 units set the PTAT share,
trip near 1.46 V} 540 -520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l19 sig_type=std_logic lab=E16}
N 520 -470 520 -420 {lab=E16}
C {sky130_fd_pr/pnp_05v5.sym} 500 -390 0 0 {name=QB[15:0] model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {16 units, separate for mismatch} 420 -340 0 0 0.2 0.2 {}
N 280 -390 380 -390 {lab=BASE}
N 380 -390 480 -390 {lab=BASE}
N 380 -390 380 -270 {lab=BASE}
N 380 -270 720 -270 {lab=BASE}
C {devices/lab_wire.sym} 460 -270 0 0 {name=l21 sig_type=std_logic lab=BASE}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -800 0 0 {name=MB1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -800 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l23 sig_type=std_logic lab=GOODB}
T {LVT, on at ss_cold,
L=1 for leakage at ff_hot} 740 -880 0 0 0.2 0.2 {}
N 720 -900 720 -830 {lab=VDD}
N 720 -770 720 -740 {lab=HYST}
N 720 -740 720 -710 {lab=HYST}
C {devices/lab_pin.sym} 720 -740 0 0 {name=l24 sig_type=std_logic lab=HYST}
C {devices/capa.sym} 720 -680 0 0 {name=CWHYST m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 720 -650 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {wire estimate} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=MB3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -340 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l28 sig_type=std_logic lab=PDB}
T {bases to VDD in power-down, so
no junction conducts and BASE
never floats} 620 -470 0 0 0.2 0.2 {}
N 720 -310 720 -270 {lab=BASE}
N 720 -270 720 -230 {lab=BASE}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MB2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l30 sig_type=std_logic lab=PDB}
T {carries base current only} 580 -120 0 0 0.2 0.2 {}
N 720 -170 720 -40 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -800 0 0 {name=MA1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -800 2 0 {name=l31 sig_type=std_logic lab=VDD}
T {LVT, PDB follows
VDD from 0.3 V} 940 -880 0 0 0.2 0.2 {}
N 920 -900 920 -830 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -680 0 0 {name=MA2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -680 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {L=1, as MA1} 1010 -670 0 0 0.2 0.2 {}
N 920 -650 920 -40 {lab=VSS}
N 880 -800 860 -800 {lab=PD}
N 860 -800 860 -740 {lab=PD}
N 860 -740 860 -680 {lab=PD}
N 860 -680 880 -680 {lab=PD}
N 800 -740 860 -740 {lab=PD}
N 920 -770 920 -740 {lab=PDB}
N 920 -740 920 -710 {lab=PDB}
N 920 -740 1000 -740 {lab=PDB}
C {devices/lab_pin.sym} 1000 -740 0 1 {name=l33 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -820 0 0 {name=MC5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -820 2 0 {name=l34 sig_type=std_logic lab=VDD}
T {cuts the mirror in power-down} 1460 -870 0 0 0.2 0.2 {}
N 1420 -900 1420 -850 {lab=VDD}
N 1380 -820 1340 -820 {lab=PD}
C {devices/lab_pin.sym} 1340 -820 0 0 {name=l35 sig_type=std_logic lab=PD}
N 1420 -790 1420 -760 {lab=MSUP}
N 1300 -760 1420 -760 {lab=MSUP}
N 1420 -760 1540 -760 {lab=MSUP}
C {devices/lab_wire.sym} 1370 -760 0 0 {name=l36 sig_type=std_logic lab=MSUP}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -700 0 1 {name=MC3 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -700 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {8 um2, 2.1 mV sigma, larger
is too slow on 1 us ramps} 1120 -800 0 0 0.2 0.2 {}
N 1300 -760 1300 -730 {lab=MSUP}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -700 0 0 {name=MC4 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -700 2 0 {name=l38 sig_type=std_logic lab=VDD}
T {matched to MC3} 1640 -710 0 0 0.2 0.2 {}
N 1540 -760 1540 -730 {lab=MSUP}
N 1340 -700 1420 -700 {lab=MIRROR}
N 1420 -700 1500 -700 {lab=MIRROR}
N 1420 -700 1420 -640 {lab=MIRROR}
N 1300 -670 1300 -640 {lab=MIRROR}
N 1300 -640 1420 -640 {lab=MIRROR}
N 1300 -640 1300 -580 {lab=MIRROR}
C {devices/lab_wire.sym} 1370 -640 0 0 {name=l39 sig_type=std_logic lab=MIRROR}
C {devices/capa.sym} 1420 -610 0 0 {name=CWMIRROR m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {wire estimate} 1440 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -550 0 0 {name=MC2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -550 2 0 {name=l41 sig_type=std_logic lab=VSS}
T {matched to MC1} 1320 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -550 0 1 {name=MC1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 -550 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {4 um2, 1.7 mV
offset sigma} 1600 -590 0 0 0.2 0.2 {}
N 1540 -670 1540 -620 {lab=GOOD}
N 1540 -620 1540 -580 {lab=GOOD}
N 1140 -550 1200 -550 {lab=SENSE}
N 1200 -550 1260 -550 {lab=SENSE}
C {devices/lab_pin.sym} 1140 -550 0 0 {name=l43 sig_type=std_logic lab=SENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -580 0 0 {name=C1 model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -610 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {92 fF, leads SENSE
on 1 us ramps} 1100 -680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -520 0 0 {name=CWSENSE m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 -490 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {wire estimate} 1030 -500 0 0 0.2 0.2 {}
N 1580 -550 1660 -550 {lab=E1}
C {devices/lab_pin.sym} 1660 -550 0 1 {name=l46 sig_type=std_logic lab=E1}
N 1300 -520 1300 -480 {lab=TAIL}
N 1540 -520 1540 -480 {lab=TAIL}
N 1260 -480 1300 -480 {lab=TAIL}
N 1300 -480 1420 -480 {lab=TAIL}
N 1420 -480 1540 -480 {lab=TAIL}
N 1540 -480 1580 -480 {lab=TAIL}
C {devices/lab_wire.sym} 1370 -480 0 0 {name=l47 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -420 0 1 {name=MD5 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {holds TAIL against
channel charge} 1100 -360 0 0 0.2 0.2 {}
N 1260 -480 1260 -420 {lab=TAIL}
N 1220 -450 1190 -450 {lab=VSS}
N 1190 -450 1190 -390 {lab=VSS}
N 1190 -390 1220 -390 {lab=VSS}
N 1220 -390 1220 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MD1 W=0.42 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -420 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l50 sig_type=std_logic lab=E1}
T {standing tail,
0.24 uA at tt} 1300 -330 0 0 0.2 0.2 {}
N 1420 -480 1420 -450 {lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -420 0 0 {name=MD2 W=0.6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -420 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -420 0 0 {name=l52 sig_type=std_logic lab=E1}
T {0.66 uA more tail in reset,
for 1 us ramps} 1660 -440 0 0 0.2 0.2 {}
N 1580 -480 1580 -450 {lab=TAIL}
N 1580 -390 1580 -330 {lab=BOOST}
C {devices/lab_wire.sym} 1580 -360 0 0 {name=l53 sig_type=std_logic lab=BOOST}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -300 0 0 {name=MD3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l55 sig_type=std_logic lab=GOODB}
T {minimum switch} 1660 -300 0 0 0.2 0.2 {}
N 1420 -390 1420 -230 {lab=TAILEN}
N 1580 -270 1580 -230 {lab=TAILEN}
N 1420 -230 1500 -230 {lab=TAILEN}
N 1500 -230 1580 -230 {lab=TAILEN}
N 1500 -230 1500 -190 {lab=TAILEN}
C {devices/lab_wire.sym} 1460 -230 0 0 {name=l56 sig_type=std_logic lab=TAILEN}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -160 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -160 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -160 0 0 {name=l58 sig_type=std_logic lab=PDB}
T {minimum switch, cut in power-down} 1580 -170 0 0 0.2 0.2 {}
N 1500 -130 1500 -40 {lab=VSS}
N 1540 -620 1740 -620 {lab=GOOD}
N 1740 -620 1780 -620 {lab=GOOD}
N 1780 -620 1780 -540 {lab=GOOD}
N 1780 -540 1820 -540 {lab=GOOD}
C {devices/lab_wire.sym} 1670 -620 0 0 {name=l59 sig_type=std_logic lab=GOOD}
C {devices/capa.sym} 1740 -590 0 0 {name=CWGOOD m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1740 -560 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wire estimate} 1700 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -620 0 0 {name=MG1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -620 2 0 {name=l61 sig_type=std_logic lab=VDD}
T {small load on GOOD} 1760 -700 0 0 0.2 0.2 {}
N 1860 -900 1860 -650 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -460 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -460 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {as MG1} 1960 -460 0 0 0.2 0.2 {}
N 1860 -430 1860 -40 {lab=VSS}
N 1820 -620 1820 -540 {lab=GOOD}
N 1820 -540 1820 -460 {lab=GOOD}
N 1860 -590 1860 -540 {lab=GOODB}
N 1860 -540 1860 -490 {lab=GOODB}
N 1860 -540 2000 -540 {lab=GOODB}
N 2000 -540 2120 -540 {lab=GOODB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -570 0 0 {name=C4 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -600 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {holds GOODB high
on a 1 us ramp} 1960 -680 0 0 0.2 0.2 {}
N 2120 -820 2180 -820 {lab=GOODB}
N 2120 -820 2120 -540 {lab=GOODB}
N 2120 -540 2120 -420 {lab=GOODB}
C {devices/lab_wire.sym} 2120 -480 0 0 {name=l63 sig_type=std_logic lab=GOODB}
N 2120 -420 2180 -420 {lab=GOODB}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -820 0 0 {name=MH1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -820 2 0 {name=l65 sig_type=std_logic lab=VDD}
T {L=1 for leakage below 0.4 V} 2280 -860 0 0 0.2 0.2 {}
N 2220 -900 2220 -850 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=MH2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -700 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l67 sig_type=std_logic lab=OKB}
T {as MH1} 2320 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -580 0 0 {name=MH3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -580 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -580 0 0 {name=l69 sig_type=std_logic lab=PD}
T {as MH1} 2320 -600 0 0 0.2 0.2 {}
N 2220 -790 2220 -730 {lab=NOR1}
N 2220 -670 2220 -610 {lab=NOR2}
C {devices/lab_wire.sym} 2220 -760 0 0 {name=l70 sig_type=std_logic lab=NOR1}
C {devices/lab_wire.sym} 2220 -640 0 0 {name=l71 sig_type=std_logic lab=NOR2}
N 2220 -550 2220 -500 {lab=RESETB}
N 2220 -500 2220 -450 {lab=RESETB}
N 2220 -500 2420 -500 {lab=RESETB}
N 2420 -500 2420 -450 {lab=RESETB}
N 2420 -500 2620 -500 {lab=RESETB}
N 2620 -500 2620 -450 {lab=RESETB}
N 2620 -500 2760 -500 {lab=RESETB}
N 2760 -500 2860 -500 {lab=RESETB}
N 2860 -500 2960 -500 {lab=RESETB}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -420 0 0 {name=MH4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -420 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {L=1, stronger than
L=0.15 below 0.4 V} 2160 -330 0 0 0.2 0.2 {}
N 2220 -390 2220 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -420 0 0 {name=MH5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -420 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l74 sig_type=std_logic lab=OKB}
T {as MH4} 2500 -400 0 0 0.2 0.2 {}
N 2420 -390 2420 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -420 0 0 {name=MH6 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -420 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l76 sig_type=std_logic lab=PD}
T {as MH4} 2700 -400 0 0 0.2 0.2 {}
N 2620 -390 2620 -40 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -470 0 0 {name=C3 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -440 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {holds RESETB low
on a 1 us ramp} 2720 -600 0 0 0.2 0.2 {}
C {devices/capa.sym} 2860 -470 0 0 {name=CWRESETB m=1 value=4f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2860 -440 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {wire estimate} 2840 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 240 0 0 {name=ME2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 240 2 0 {name=l79 sig_type=std_logic lab=VDD}
T {fed from PD,
idle at power-up} 300 170 0 0 0.2 0.2 {}
N 240 210 240 160 {lab=PD}
C {devices/lab_pin.sym} 240 160 0 1 {name=l80 sig_type=std_logic lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 220 380 0 0 {name=ME3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 380 2 0 {name=l81 sig_type=std_logic lab=VSS}
T {minimum switch} 330 380 0 0 0.2 0.2 {}
N 240 270 240 310 {lab=BLANK}
N 240 310 240 350 {lab=BLANK}
N 240 310 400 310 {lab=BLANK}
C {devices/lab_wire.sym} 330 310 0 0 {name=l82 sig_type=std_logic lab=BLANK}
C {sky130_fd_pr/nfet_01v8.sym} 220 500 0 0 {name=ME4 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 500 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 500 0 0 {name=l84 sig_type=std_logic lab=E1}
T {about 0.2 us of
blanking with ME5} 330 500 0 0 0.2 0.2 {}
N 240 410 240 470 {lab=BLANKD}
C {devices/lab_wire.sym} 240 440 0 0 {name=l85 sig_type=std_logic lab=BLANKD}
N 240 530 240 640 {lab=VSS}
N 200 240 160 240 {lab=PDB}
N 160 240 160 310 {lab=PDB}
N 160 310 160 380 {lab=PDB}
N 160 380 200 380 {lab=PDB}
N 100 310 160 310 {lab=PDB}
C {devices/lab_pin.sym} 100 310 0 0 {name=l86 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=ME5 W=5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 440 2 0 {name=l87 sig_type=std_logic lab=VSS}
T {200 fF} 480 480 0 0 0.2 0.2 {}
N 400 310 400 440 {lab=BLANK}
N 400 310 540 310 {lab=BLANK}
N 440 410 470 410 {lab=VSS}
N 470 410 470 470 {lab=VSS}
N 470 470 440 470 {lab=VSS}
N 440 470 440 640 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 440 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 440 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {minimum, holds GOOD
low while BLANK is high} 560 530 0 0 0.2 0.2 {}
N 540 310 540 440 {lab=BLANK}
N 540 440 560 440 {lab=BLANK}
N 540 310 700 310 {lab=BLANK}
N 600 410 600 360 {lab=GOOD}
C {devices/lab_pin.sym} 600 360 0 1 {name=l89 sig_type=std_logic lab=GOOD}
N 600 470 600 640 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 440 0 0 {name=ME6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 440 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {SENSE starts below E1} 840 440 0 0 0.2 0.2 {}
N 700 310 700 440 {lab=BLANK}
N 700 440 720 440 {lab=BLANK}
N 760 410 760 360 {lab=SENSE}
C {devices/lab_pin.sym} 760 360 0 1 {name=l91 sig_type=std_logic lab=SENSE}
N 760 470 760 530 {lab=CLAMP}
C {devices/lab_wire.sym} 760 500 0 0 {name=l92 sig_type=std_logic lab=CLAMP}
C {sky130_fd_pr/nfet_01v8.sym} 740 560 0 0 {name=ME7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 560 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 560 0 0 {name=l94 sig_type=std_logic lab=PDB}
T {minimum switch} 840 560 0 0 0.2 0.2 {}
N 760 590 760 640 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 240 0 0 {name=MF1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 240 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l96 sig_type=std_logic lab=PD}
T {on near the
PMOS threshold} 960 150 0 0 0.2 0.2 {}
N 1100 100 1100 210 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=MF2 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 400 2 0 {name=l97 sig_type=std_logic lab=VSS}
T {40 nA at tt} 1120 460 0 0 0.2 0.2 {}
N 1100 430 1100 640 {lab=VSS}
N 1100 270 1100 320 {lab=OK}
N 1100 320 1100 370 {lab=OK}
N 1100 320 1200 320 {lab=OK}
C {devices/lab_wire.sym} 1150 320 0 0 {name=l98 sig_type=std_logic lab=OK}
N 1060 400 1000 400 {lab=E16}
N 1000 400 940 400 {lab=E16}
C {devices/lab_pin.sym} 940 400 0 0 {name=l99 sig_type=std_logic lab=E16}
C {devices/capa.sym} 1000 430 0 0 {name=CWE16 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1000 460 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire estimate} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 240 0 0 {name=MF3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 240 2 0 {name=l101 sig_type=std_logic lab=VDD}
T {LVT, high from 0.3 V} 1300 180 0 0 0.2 0.2 {}
N 1260 100 1260 210 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MF4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 400 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {L=1, as MF3} 1340 400 0 0 0.2 0.2 {}
N 1260 430 1260 640 {lab=VSS}
N 1220 240 1200 240 {lab=OK}
N 1200 240 1200 320 {lab=OK}
N 1200 320 1200 400 {lab=OK}
N 1200 400 1220 400 {lab=OK}
N 1260 270 1260 320 {lab=OKB}
N 1260 320 1260 370 {lab=OKB}
N 1260 320 1340 320 {lab=OKB}
N 1340 320 1420 320 {lab=OKB}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l103 sig_type=std_logic lab=OKB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 290 0 0 {name=C5 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {holds OKB high
on a 1 us ramp} 1380 220 0 0 0.2 0.2 {}
