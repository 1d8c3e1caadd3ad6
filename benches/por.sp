* por: supply ramp with PD tied low, READY from nr_ctrl through d_cosim against the carrier
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/trim_pins.spice
.include $ROOT/benches/loads.spice
.include $ROOT/benches/ctrl_cosim.spice
.param code=97 t_ramp=1u

* SUPPLY, RAMPED FROM ZERO
vsup vsup 0 pwl(0 0 {t_ramp} {vdd})
rsup vsup vdd 0.5

* MACRO, PD TIED LOW THROUGH 1 KOHM
xdut vdd 0 pd fsel t0 t1 t2 t3 t4 t5 t6 t7 tri clk clkb resetb nonaramp
vpd pd_s 0 0
rpd pd_s pd 1k

* At tt a copy at a 1 ns step and the default tolerance put READY and the settling within
* 1.1 ns of this one and the final period within 0.002% (commit fb908e7).
.option trtol=1

.control
set num_threads=1
save v(clk) v(ready) v(resetb) v(vdd)
tran 10n 40u 0 10n
wrdata clk.txt v(clk)
wrdata ready.txt v(ready)
wrdata resetb.txt v(resetb)
.endc
.end
