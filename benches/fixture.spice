* Pins and loads of the macro under test, shared by the whole-macro benches
* Each deck sets code (TRIM) and t_wake (PD release).

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* MACRO
xdut vdd 0 pd fsel t0 t1 t2 t3 t4 t5 t6 t7 tri clk clkb resetb nonaramp

* POWER-DOWN, THROUGH 1 KOHM WITH A 1 NS EDGE
vpd pd_s 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+1n} 0)
rpd pd_s pd 1k

* TRIM CODE, STATIC
.include trim_pins.spice

* LOADS
.include loads.spice
