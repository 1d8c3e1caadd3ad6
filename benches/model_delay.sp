* model_delay: comparator and latch delays at the ramp's own slopes, TRI driven through 1 kOhm
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u

* RAMP
* The model run sets vh0, vl0 (thresholds), slope_up and slope_down (V/s) and the two currents
* from the ramp run. TRI rests at mid-supply while the biases settle, falls past VL (the
* latch takes the charge state), then rises past VH and falls past VL again at the two
* slopes; those two crossings are timed. Each ramp runs on 40 mV past its threshold, longer
* than any delay.
.param t0 = 12u
.param v_lo = {vl0 - 0.04}
.param v_hi = {vh0 + 0.04}
.param t1 = {t0 + (vdd/2 - v_lo)/slope_down}
.param t2 = {t1 + (v_hi - v_lo)/slope_up}
.param t3 = {t2 + (v_hi - v_lo)/slope_down}
.param t4 = {t3 + 0.5u}
vdrive tri_s 0 pwl(0 {vdd/2} {t0} {vdd/2} {t1} {v_lo} {t2} {v_hi} {t3} {v_lo} {t4} {v_lo})
rdrive tri_s tri 1k

.csparam t1_c = {t1}
.csparam t2_c = {t2}
.csparam t4_c = {t4}
.csparam vh0_c = {vh0}
.csparam vl0_c = {vl0}
.csparam wc = {i_chg/(i_chg + i_dis)}
.csparam vdd_c = {vdd}

* Truncation error held tight at the edges, as in osc. At tt a copy at a 1 ns step and the
* default tolerance read every delay within 0.01 ns of this one (commit fb908e7).
.option trtol=1

.control
set num_threads=1
save v(tri) v(clk) v(xdut.swp_g) v(xdut.swpd_g) v(xdut.swn_g) v(xdut.swnd_g)
tran 1n $&t4_c 0 5n

* TURNAROUND INSTANTS
* Each switch pair hands its current over where its two gate lines cross. The turnaround is
* the mean of the two hand-overs weighted by the currents they carry.
let steer_p = v(xdut.swp_g) - v(xdut.swpd_g)
let steer_n = v(xdut.swn_g) - v(xdut.swnd_g)
meas tran th_x when v(tri)=$&vh0_c rise=1 td=$&t1_c
meas tran th_p when steer_p=0 rise=1 td=$&th_x
meas tran th_n when steer_n=0 rise=1 td=$&th_x
meas tran tl_x when v(tri)=$&vl0_c fall=1 td=$&t2_c
meas tran tl_p when steer_p=0 fall=1 td=$&tl_x
meas tran tl_n when steer_n=0 fall=1 td=$&tl_x
let td_h_ns = 1e9*(wc*(th_p - th_x) + (1 - wc)*(th_n - th_x))
let td_l_ns = 1e9*((1 - wc)*(tl_p - tl_x) + wc*(tl_n - tl_x))
print td_h_ns td_l_ns

* ROUNDING
* The P pair's gate lines take this long to swing from 40% of VDD apart one way to 40% the
* other, the time over which the ramp current turns.
let swing = 0.4*vdd_c
let swing_n = -0.4*vdd_c
meas tran tr_a when steer_p=$&swing_n rise=1 td=$&th_x
meas tran tr_b when steer_p=$&swing rise=1 td=$&th_x
let rounding_ns = 1e9*(tr_b - tr_a)
print rounding_ns

* CLOCK EDGES AGAINST THE TURNAROUNDS
* CLK falls after the turnaround at the top and rises after the one at the bottom.
let half = 0.5*vdd_c
meas tran tc_f when v(clk)=$&half fall=1 td=$&th_x
meas tran tc_r when v(clk)=$&half rise=1 td=$&tl_x
let clk_fall_ns = 1e9*(tc_f - th_x) - td_h_ns
let clk_rise_ns = 1e9*(tc_r - tl_x) - td_l_ns
print clk_fall_ns clk_rise_ns
.endc
.end
