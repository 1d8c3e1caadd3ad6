cosim_check: nr_ctrl through d_cosim on a 250 kHz clock, READY rise and fall times
.param vdd=1.8
.include ../../benches/ctrl_cosim.spice

* RESETB rises at 1 us, PD falls at 2 us and rises again at 20 us
vresetb resetb 0 pwl(0 0 1u 0 1.001u {vdd})
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 20u 0 20.001u {vdd})

* CLK rises 5 ns after PD falls, as the latch leaves its charge state
vclk clk 0 pulse(0 {vdd} 2.005u 1n 1n 1.999u 4u)

.control
set num_threads=1
save v(clk) v(pd) v(resetb) v(ready)
tran 5n 22u
meas tran ready_early max v(ready) from=0 to=13.9u
meas tran ready_rise when v(ready)=1.35 rise=1
meas tran ready_fall when v(ready)=0.45 fall=1
let ready_rise_us = 1e6*ready_rise
let ready_fall_us = 1e6*ready_fall
print ready_early ready_rise_us ready_fall_us
.endc
.end
