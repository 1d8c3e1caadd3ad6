nr_por alone on supply ramps, power-down release and idle currents
.param tr=1u th=20u v0=0 pdh=0 tpd=10u

* SUPPLY AND POWER-DOWN
vsup vdd 0 pwl(0 {v0} {tr} {vdd} {tr+th} {vdd} {2*tr+th} {v0})
vpd pds 0 pwl(0 {pdh} {tpd} {pdh} {tpd+1n} 0)
rpd pds pd 1k

* CELL UNDER TEST
xdut vdd 0 pd resetb nr_por

* LOAD, ONE STANDARD-CELL INPUT
cload resetb 0 5f
xloadn resetb_n resetb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885
+ pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
xloadp resetb_n resetb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* HELD COPIES
* Each copy starts from the released state (GOOD, OK and RESETB high) at a fixed low supply
* and must fall back to reset. They run on supplies of their own, so they add nothing to
* the supply currents measured on vsup.
vheld1 vheld1 0 0.6
vheld2 vheld2 0 0.9
vheld3 vheld3 0 1.15
xheld1 vheld1 0 0 held1 nr_por
xheld2 vheld2 0 0 held2 nr_por
xheld3 vheld3 0 0 held3 nr_por
.ic v(xheld1.good)=0.6 v(xheld1.goodb)=0 v(xheld1.ok)=0.6 v(xheld1.okb)=0 v(held1)=0.6
.ic v(xheld2.good)=0.9 v(xheld2.goodb)=0 v(xheld2.ok)=0.9 v(xheld2.okb)=0 v(held2)=0.9
.ic v(xheld3.good)=1.15 v(xheld3.goodb)=0 v(xheld3.ok)=1.15 v(xheld3.okb)=0 v(held3)=1.15

.csparam vdd_c = {vdd}
.option noinit

.control
set num_threads=1
save v(vdd) v(resetb) i(vsup) v(held1) v(held2) v(held3)

* 1 US RAMPS
* The glitch window on the way up ends where VDD first reaches the falling trip. On the way
* down it starts 5% of the final VDD below the falling trip, because at the trip itself
* RESETB is by definition at half of VDD.
alterparam tr = 1e-6
alterparam th = 20e-6
reset
tran 2n 27u 0 2n
let half = v(resetb) - 0.5*v(vdd)
meas tran t_rise when half=0 rise=1 td=0.1u
meas tran t_fall when half=0 fall=1 td=21u
meas tran rise_trip_v find v(vdd) at=$&t_rise
meas tran fall_trip_v find v(vdd) at=$&t_fall
let hysteresis_mv = 1e3*(rise_trip_v - fall_trip_v)
let t_up = 1e-6*fall_trip_v/vdd_c
let t_down = 21u + 1e-6*(1.05 - fall_trip_v/vdd_c)
meas tran glitch_up max v(resetb) from=0 to=$&t_up
meas tran glitch_down max v(resetb) from=$&t_down to=27u
let glitch_max_v = max(glitch_up, glitch_down)
let rise_trip_fast_v = rise_trip_v
let fall_trip_fast_v = fall_trip_v
let hysteresis_fast_mv = hysteresis_mv
let glitch_fast_v = glitch_max_v
print rise_trip_fast_v fall_trip_fast_v hysteresis_fast_mv glitch_fast_v

* 10 MS RAMPS
alterparam tr = 10e-3
alterparam th = 1e-3
reset
tran 2u 21.005m 0 2u
let half = v(resetb) - 0.5*v(vdd)
meas tran t_rise when half=0 rise=1 td=1m
meas tran t_fall when half=0 fall=1 td=11m
meas tran rise_trip_v find v(vdd) at=$&t_rise
meas tran fall_trip_v find v(vdd) at=$&t_fall
let hysteresis_mv = 1e3*(rise_trip_v - fall_trip_v)
let t_up = 10e-3*fall_trip_v/vdd_c
let t_down = 11m + 10e-3*(1.05 - fall_trip_v/vdd_c)
meas tran glitch_up max v(resetb) from=0 to=$&t_up
meas tran glitch_down max v(resetb) from=$&t_down to=21.005m
let glitch_max_v = max(glitch_up, glitch_down)
let rise_trip_slow_v = rise_trip_v
let fall_trip_slow_v = fall_trip_v
let hysteresis_slow_mv = hysteresis_mv
let glitch_slow_v = glitch_max_v
print rise_trip_slow_v fall_trip_slow_v hysteresis_slow_mv glitch_slow_v

* POWER-DOWN RELEASE AT A STEADY SUPPLY
* VDD starts at its corner value and PD is high until 10 us. Idle currents are averaged over
* the last 4 us before PD falls and over 30 to 40 us, by when RESETB has settled high.
alterparam tr = 1e-6
alterparam th = 100e-6
alterparam v0 = $&vdd_c
alterparam pdh = $&vdd_c
reset
tran 1n 40u 0 10n
let half = v(resetb) - 0.5*v(vdd)
meas tran t_release when half=0 rise=1 td=10u
meas tran i_pd avg i(vsup) from=6u to=10u
meas tran i_idle avg i(vsup) from=30u to=40u
let release_us = 1e6*(t_release - 10.001e-6)
let ipd_na = -1e9*i_pd
let idd_ua = -1e6*i_idle
print idd_ua ipd_na release_us

* START FROM THE RELEASED STATE
meas tran held_1 find v(held1) at=40u
meas tran held_2 find v(held2) at=40u
meas tran held_3 find v(held3) at=40u
let held_max_v = max(max(held_1, held_2), held_3)
print held_max_v
.endc
.end
