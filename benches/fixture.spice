* Pins and loads of the macro under test, shared by the whole-macro benches
* Each deck sets code (TRIM) and t_wake (PD release).

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* MACRO
xdut vdd 0 pd t0 t1 t2 t3 t4 t5 t6 t7 tri clk clkb nonaramp

* POWER-DOWN, THROUGH 1 KOHM WITH A 1 NS EDGE
vpd pd_s 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+1n} 0)
rpd pd_s pd 1k

* TRIM CODE, STATIC
vt0 t0_s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2_s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3_s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4_s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5_s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 t6_s 0 {vdd*(floor(code/64)-2*floor(code/128))}
vt7 t7_s 0 {vdd*(floor(code/128)-2*floor(code/256))}
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
rt4 t4_s t4 1k
rt5 t5_s t5 1k
rt6 t6_s t6 1k
rt7 t7_s t7 1k

* LOADS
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
