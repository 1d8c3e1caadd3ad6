* osc: whole macro at the default trim code; frequency, duty, amplitude, supply current
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u

.control
set num_threads=1
save v(tri) v(clk) v(vdd) i(vsup)
tran 2n 31u 0 2n

* MEASURE OVER TWO PERIODS AFTER START-UP
let vhalf = 0.5*v(vdd)[0]
meas tran tr1 when v(clk)=$&vhalf rise=1 td=10u
meas tran tf1 when v(clk)=$&vhalf fall=1 td=$&tr1
meas tran tr2 when v(clk)=$&vhalf rise=1 td=$&tf1
meas tran tf2 when v(clk)=$&vhalf fall=1 td=$&tr2
meas tran tr3 when v(clk)=$&vhalf rise=1 td=$&tf2
meas tran trimax max v(tri) from=$&tr1 to=$&tr3
meas tran trimin min v(tri) from=$&tr1 to=$&tr3
meas tran isup avg i(vsup) from=$&tr1 to=$&tr3

let freq_khz = 2e-3/(tr3 - tr1)
let duty_pct = 100*((tf1 - tr1) + (tf2 - tr2))/(tr3 - tr1)
let pp_ratio = (trimax - trimin)/v(vdd)[0]
let idd_ua = -1e6*isup
print freq_khz duty_pct pp_ratio idd_ua
.endc
.end
