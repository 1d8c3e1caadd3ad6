* Loads of the macro's outputs TRI, CLK and CLKB, from their own supply
* TRI: 0.2 pF of routing and the two input gates of the modulator's comparators.
* CLK and CLKB: 50 fF and one inverter each. Loads run from their own supply.
vload vload 0 {vdd}
ctri tri 0 0.2p
xmod_a mod_a tri mod_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmod_b mod_b tri mod_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmod_a vload mod_a 0
vmod_b vload mod_b 0
imod mod_s 0 1u
cclk clk 0 50f
cclkb clkb 0 50f
xlp_clk clk_o clk vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_clk clk_o clk 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlp_clkb clkb_o clkb vload vload sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln_clkb clkb_o clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
