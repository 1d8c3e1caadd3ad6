* osc: whole macro at the default trim code; frequency, duty, amplitude, supply current
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u t_stop={24u - 7u*fsel}

* Truncation error held tight (trtol=1) so that the time step shrinks at the comparator and
* latch edges and stays long on the ramps. The maximum step is 10 ns, because at 20 ns the
* class-AB VMID follower's spikes at each turnaround moved clock edges at ff_hot, and single
* periods scattered by 0.5% where a 10 ns and a 2 ns step agree within 0.001% (stepcheck, in
* the crossing runs, holds the bench step to a 1 ns reference).
.option trtol=1
.tran 10n {t_stop} 0 10n

* END OF RUN
* Two flip-flops take the first and second CLK rise after 10 us, and the run stops once the
* second is in, a few ns past the period that is measured. It is never resumed, because a run
* paused and resumed each microsecond read one clock edge 19 ns early at ff. t_stop caps it:
* 24 us holds one period after 10 us down to 150 kHz, and 17 us down to 300 kHz with FSEL high.
vstop_arm stop_arm 0 pwl(0 0 10u 0 10.001u 1)
astop_in [clk stop_arm] [stop_clk stop_armed] stop_in
astop_low stop_low stop_zero
astop_first stop_armed stop_clk stop_low stop_low stop_first stop_first_b stop_flop
astop_second stop_first stop_clk stop_low stop_low stop_second stop_second_b stop_flop
astop_out [stop_second] [stop_done] stop_out
.model stop_in adc_bridge(in_low=0.8 in_high=0.8)
.model stop_zero d_pulldown
.model stop_flop d_dff
.model stop_out dac_bridge(out_low=0 out_high=1)

.control
set num_threads=1
save v(tri) v(clk) v(vdd) i(vsup) v(stop_done)

* RUN
stop when v(stop_done) > 0.5
run

* MEASURE OVER ONE PERIOD AFTER START-UP
* Single periods of a noiseless run agree within 0.003%, so one period gives frequency and
* duty.
let vhalf = 0.5*v(vdd)[0]
meas tran tr1 when v(clk)=$&vhalf rise=1 td=10u
meas tran tf1 when v(clk)=$&vhalf fall=1 td=$&tr1
meas tran tr2 when v(clk)=$&vhalf rise=1 td=$&tf1
meas tran trimax max v(tri) from=$&tr1 to=$&tr2
meas tran trimin min v(tri) from=$&tr1 to=$&tr2
meas tran isup avg i(vsup) from=$&tr1 to=$&tr2

let freq_khz = 1e-3/(tr2 - tr1)
let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
let pp_ratio = (trimax - trimin)/v(vdd)[0]
let idd_ua = -1e6*isup
print freq_khz duty_pct pp_ratio idd_ua
.endc
.end
