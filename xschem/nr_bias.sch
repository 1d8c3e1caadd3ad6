v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SOURCED LINES} -60 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MFNA W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 110 2 0 {name=l2 sig_type=std_logic lab=IB_FOLN}
C {devices/lab_pin.sym} -20 80 0 1 {name=l3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 80 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 230 0 0 {name=MFNC W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 200 2 0 {name=lMFNC_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 260 2 0 {name=lMFNC_2 sig_type=std_logic lab=IB_FOLN}
C {devices/lab_pin.sym} -20 230 0 1 {name=lMFNC_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 230 2 0 {name=lMFNC_4 sig_type=std_logic lab=VDD}
T {four units, I_ref/2 (MP0 has eight)} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 80 0 0 {name=MFNB W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 50 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 110 2 0 {name=l6 sig_type=std_logic lab=IB_FOLN}
C {devices/lab_pin.sym} 400 80 0 1 {name=l7 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 80 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 230 0 0 {name=MFND W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 200 2 0 {name=lMFND_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 260 2 0 {name=lMFND_2 sig_type=std_logic lab=IB_FOLN}
C {devices/lab_pin.sym} 400 230 0 1 {name=lMFND_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 230 2 0 {name=lMFND_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 80 0 0 {name=MCNA W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 50 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 110 2 0 {name=l10 sig_type=std_logic lab=IB_CMPN}
C {devices/lab_pin.sym} 820 80 0 1 {name=l11 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 80 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 230 0 0 {name=MCNC W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 200 2 0 {name=lMCNC_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 260 2 0 {name=lMCNC_2 sig_type=std_logic lab=IB_CMPN}
C {devices/lab_pin.sym} 820 230 0 1 {name=lMCNC_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 230 2 0 {name=lMCNC_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 80 0 0 {name=MCNB W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 50 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 110 2 0 {name=l14 sig_type=std_logic lab=IB_CMPN}
C {devices/lab_pin.sym} 1240 80 0 1 {name=l15 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1280 80 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 230 0 0 {name=MCND W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 200 2 0 {name=lMCND_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 260 2 0 {name=lMCND_2 sig_type=std_logic lab=IB_CMPN}
C {devices/lab_pin.sym} 1240 230 0 1 {name=lMCND_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1280 230 2 0 {name=lMCND_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 80 0 0 {name=MFMA W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 50 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 110 2 0 {name=l18 sig_type=std_logic lab=IB_FOLMID}
C {devices/lab_pin.sym} 1660 80 0 1 {name=l19 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1700 80 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 230 0 0 {name=MFMC W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 200 2 0 {name=lMFMC_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 260 2 0 {name=lMFMC_2 sig_type=std_logic lab=IB_FOLMID}
C {devices/lab_pin.sym} 1660 230 0 1 {name=lMFMC_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 1700 230 2 0 {name=lMFMC_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 80 0 0 {name=MFMB W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 110 2 0 {name=l22 sig_type=std_logic lab=IB_FOLMID}
C {devices/lab_pin.sym} 2080 80 0 1 {name=l23 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 2120 80 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 230 0 0 {name=MFMD W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 200 2 0 {name=lMFMD_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 260 2 0 {name=lMFMD_2 sig_type=std_logic lab=IB_FOLMID}
C {devices/lab_pin.sym} 2080 230 0 1 {name=lMFMD_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 2120 230 2 0 {name=lMFMD_4 sig_type=std_logic lab=VDD}
T {SUNK LINES} -60 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MNBA W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 450 2 0 {name=l26 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 420 0 1 {name=l27 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 420 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 570 0 0 {name=MNBC W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 540 2 0 {name=lMNBC_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 2 0 {name=lMNBC_2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 570 0 1 {name=lMNBC_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 20 570 2 0 {name=lMNBC_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 420 0 0 {name=MNBB W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 390 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 450 2 0 {name=l30 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 400 420 0 1 {name=l31 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 420 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 570 0 0 {name=MNBE W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 540 2 0 {name=lMNBE_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 600 2 0 {name=lMNBE_2 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 400 570 0 1 {name=lMNBE_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 440 570 2 0 {name=lMNBE_4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=MNBD W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 390 2 0 {name=l33 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 450 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 420 0 1 {name=l35 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 420 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {core NMOS unit, same density} 880 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 420 0 0 {name=MFP W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 390 2 0 {name=l37 sig_type=std_logic lab=IB_FOLP}
C {devices/lab_pin.sym} 1280 450 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 420 0 1 {name=l39 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1280 420 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 420 0 0 {name=MCP W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 390 2 0 {name=l41 sig_type=std_logic lab=IB_CMPP}
C {devices/lab_pin.sym} 1700 450 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 420 0 1 {name=l43 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1700 420 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {CASCODE BIASES} -60 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MCPS W=7 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 2 0 {name=l45 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 790 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 760 0 1 {name=l47 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 760 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 760 0 0 {name=MCPD W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 790 2 0 {name=l50 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 400 760 0 1 {name=l51 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 440 760 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {W/L 1/4 at 1.14 uA, 0.18 V margin on MPC} 460 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 760 0 0 {name=MCNS W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 730 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 790 2 0 {name=l54 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 820 760 0 1 {name=l55 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 760 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 910 0 0 {name=MCNT W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 880 2 0 {name=lMCNT_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 940 2 0 {name=lMCNT_2 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 820 910 0 1 {name=lMCNT_3 sig_type=std_logic lab=VGP}
C {devices/lab_pin.sym} 860 910 2 0 {name=lMCNT_4 sig_type=std_logic lab=VDD}
T {two units, I_ref/4} 880 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 760 0 0 {name=MCND W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 730 2 0 {name=l57 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1280 790 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 760 0 1 {name=l59 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1280 760 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {W/L 1/16, 0.17 V margin on MNC} 1300 800 0 0 0.2 0.2 {}
T {POWER-DOWN} -60 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l62 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l63 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MPDI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 2 0 {name=l65 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 440 1130 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l67 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 1100 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MOFF1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 2 0 {name=l69 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 860 1130 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l71 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 860 1100 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {sinks off} 880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=MOFF2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1070 2 0 {name=l73 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1280 1130 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=l75 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1280 1100 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {NMOS cascodes off} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=MOFF3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 2 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1130 2 0 {name=l78 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1660 1100 0 1 {name=l79 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1700 1100 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {PMOS cascodes off} 1720 1140 0 0 0.2 0.2 {}
T {WIRE ESTIMATE} -60 1340 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1440 0 0 {name=CWNB m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1410 2 0 {name=l81 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 0 1470 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 420 1440 0 0 {name=CWVCP m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 420 1410 2 0 {name=l83 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 420 1470 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {runs to the core} 460 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1440 0 0 {name=CWVCN m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 840 1410 2 0 {name=l85 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 840 1470 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=PD}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=VGP}
C {devices/opin.sym} -300 -320 0 0 {name=p4 lab=VCP}
C {devices/opin.sym} -300 -300 0 0 {name=p5 lab=VCN}
C {devices/opin.sym} -300 -280 0 0 {name=p6 lab=IB_FOLN}
C {devices/opin.sym} -300 -260 0 0 {name=p7 lab=IB_FOLP}
C {devices/opin.sym} -300 -240 0 0 {name=p8 lab=IB_FOLMID}
C {devices/opin.sym} -300 -220 0 0 {name=p9 lab=IB_CMPN}
C {devices/opin.sym} -300 -200 0 0 {name=p10 lab=IB_CMPP}
