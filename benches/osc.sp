* osc: whole macro at the default trim code; frequency, duty, amplitude, supply current
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u t_stop={24u - 7u*fsel}

* Truncation error held tight (trtol=1) so that the time step shrinks at the comparator and
* latch edges and stays long on the ramps: at a 20 ns maximum step single periods agree
* within 0.003% of a 1 ns-step run at the default tolerance at tt, ss_cold and ff_hot
* (stepcheck, in the crossing runs).
.option trtol=1
.tran 20n {t_stop} 0 20n

.control
set num_threads=1
save v(tri) v(clk) v(vdd) i(vsup)

* RUN
* 24 us holds one period after 10 us down to 150 kHz, and 17 us down to 300 kHz with FSEL
* high. The run goes through in one piece, because a run paused and resumed each microsecond
* read one clock edge 19 ns early at ff.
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
