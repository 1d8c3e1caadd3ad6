* osc: whole macro at the default trim code; frequency, duty, amplitude, supply current
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u

* Truncation error held tight (trtol=1) so that the time step shrinks at the comparator and
* latch edges and stays long on the ramps: at a 20 ns maximum step single periods agree
* within 0.003% of a 1 ns-step run at the default tolerance at tt, ss_cold and ff_hot
* (stepcheck, in the crossing runs).
.option trtol=1

.control
set num_threads=1
save v(tri) v(clk) v(vdd) i(vsup)

* RUN UNTIL ONE PERIOD AFTER START-UP IS IN THE RECORD
* The run pauses each microsecond from 14 us on and ends once two rising clock edges after
* 10 us are in the record; a part down to 150 kHz runs on to 24 us. ('gt' and 'lt' are the
* control language's comparisons: '>' there would redirect output.)
let t_next = 14e-6
stop when time > 14u
tran 20n 24u 0 20n
* A run that stops short of 24 us would resume for ever, so the passes are counted.
let rises = 0
let passes = 0
while time[length(time)-1] lt 23.9e-6
  let passes = passes + 1
  if passes gt 12
    break
  end
  let high = v(clk) gt 0.5*v(vdd)[0]
  let n = length(high)
  let rises = mean(((high[1,n-1] - high[0,n-2]) gt 0.5) * (time[1,n-1] gt 10e-6)) * (n - 1)
  if rises ge 2
    break
  end
  let t_next = t_next + 1e-6
  delete all
  stop when time > $&t_next
  resume
end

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
