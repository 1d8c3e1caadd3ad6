* model_delay: comparator and latch delays at the ramp's own slopes in both carrier modes, TRI driven through 1 kOhm
.include $ROOT/spice/nonaramp.spice
.include $ROOT/benches/fixture.spice
.param code=97 t_wake=0.5u

* RAMP
* The model run sets, for each mode (slow, fast), the thresholds vh0 and vl0, slope_up and
* slope_down (V/s) and the two currents from the ramp run. TRI rests at mid-supply while the
* biases settle, falls past VL (the latch takes the charge state), then rises past VH and
* falls past VL again at the slow mode's slopes; those two crossings are timed. Each ramp runs
* on 40 mV past its threshold, longer than any delay. FSEL then rises with TRI resting below
* VL, and the same two crossings are timed at the fast mode's thresholds and slopes.
.param t0 = 12u
.param v_lo_slow = {vl0_slow - 0.04}
.param v_hi_slow = {vh0_slow + 0.04}
.param t1_slow = {t0 + (vdd/2 - v_lo_slow)/slope_down_slow}
.param t2_slow = {t1_slow + (v_hi_slow - v_lo_slow)/slope_up_slow}
.param t3_slow = {t2_slow + (v_hi_slow - v_lo_slow)/slope_down_slow}
.param t_fsel = {t3_slow + 0.5u}

* The 6 us after FSEL rises cover the threshold filters and VGP's recovery from the fast-mode
* switches' channel charge. At tt the fast delays read within 0.05 ns of a run that starts
* with FSEL high, 0.003% of the fast period.
.param t0_fast = {t_fsel + 6u}
.param v_lo_fast = {vl0_fast - 0.04}
.param v_hi_fast = {vh0_fast + 0.04}
.param t1_fast = {t0_fast + 0.1u}
.param t2_fast = {t1_fast + (v_hi_fast - v_lo_fast)/slope_up_fast}
.param t3_fast = {t2_fast + (v_hi_fast - v_lo_fast)/slope_down_fast}
.param t_end = {t3_fast + 0.5u}
vdrive tri_s 0 pwl(0 {vdd/2} {t0} {vdd/2} {t1_slow} {v_lo_slow} {t2_slow} {v_hi_slow} {t3_slow} {v_lo_slow}
+ {t0_fast} {v_lo_slow} {t1_fast} {v_lo_fast} {t2_fast} {v_hi_fast} {t3_fast} {v_lo_fast} {t_end} {v_lo_fast})
rdrive tri_s tri 1k

.csparam t1_slow_c = {t1_slow}
.csparam t2_slow_c = {t2_slow}
.csparam t1_fast_c = {t1_fast}
.csparam t2_fast_c = {t2_fast}
.csparam t_fsel_c = {t_fsel}
.csparam t_end_c = {t_end}
.csparam vh0_slow_c = {vh0_slow}
.csparam vl0_slow_c = {vl0_slow}
.csparam vh0_fast_c = {vh0_fast}
.csparam vl0_fast_c = {vl0_fast}
.csparam wc_slow_c = {i_chg_slow/(i_chg_slow + i_dis_slow)}
.csparam wc_fast_c = {i_chg_fast/(i_chg_fast + i_dis_fast)}
.csparam vdd_c = {vdd}

* Truncation error held tight at the edges, as in osc. At tt a copy at a 1 ns step and the
* default tolerance read every delay of both modes within 0.01 ns of this one.
.option trtol=1

.control
set num_threads=1
save v(tri) v(clk) v(fsel) v(xdut.swp_g) v(xdut.swpd_g) v(xdut.swn_g) v(xdut.swnd_g)

* FSEL through the fixture's own source and 1 kOhm, low for the slow mode
let fsel_on = t_fsel_c + 1n
alter @vfsel[pwl] = [ 0 0 $&t_fsel_c 0 $&fsel_on $&vdd_c ]
tran 1n $&t_end_c 0 5n

let steer_p = v(xdut.swp_g) - v(xdut.swpd_g)
let steer_n = v(xdut.swn_g) - v(xdut.swnd_g)
let swing = 0.4*vdd_c
let swing_n = -0.4*vdd_c
let half = 0.5*vdd_c
foreach mode slow fast
  let from_h = t1_{$mode}_c
  let from_l = t2_{$mode}_c
  let vh0 = vh0_{$mode}_c
  let vl0 = vl0_{$mode}_c
  let wc = wc_{$mode}_c

  * TURNAROUND INSTANTS
  * Each switch pair hands its current over where its two gate lines cross. The turnaround
  * is the mean of the two hand-overs weighted by the currents they carry.
  meas tran th_x when v(tri)=$&vh0 rise=1 td=$&from_h
  meas tran th_p when steer_p=0 rise=1 td=$&th_x
  meas tran th_n when steer_n=0 rise=1 td=$&th_x
  meas tran tl_x when v(tri)=$&vl0 fall=1 td=$&from_l
  meas tran tl_p when steer_p=0 fall=1 td=$&tl_x
  meas tran tl_n when steer_n=0 fall=1 td=$&tl_x
  let td_h_ns = 1e9*(wc*(th_p - th_x) + (1 - wc)*(th_n - th_x))
  let td_l_ns = 1e9*((1 - wc)*(tl_p - tl_x) + wc*(tl_n - tl_x))

  * ROUNDING
  * The P pair's gate lines take this long to swing from 40% of VDD apart one way to 40% the
  * other, the time over which the ramp current turns.
  meas tran tr_a when steer_p=$&swing_n rise=1 td=$&th_x
  meas tran tr_b when steer_p=$&swing rise=1 td=$&th_x
  let rounding_ns = 1e9*(tr_b - tr_a)

  * CLOCK EDGES AGAINST THE TURNAROUNDS
  * CLK falls after the turnaround at the top and rises after the one at the bottom.
  meas tran tc_f when v(clk)=$&half fall=1 td=$&th_x
  meas tran tc_r when v(clk)=$&half rise=1 td=$&tl_x
  let clk_fall_ns = 1e9*(tc_f - th_x) - td_h_ns
  let clk_rise_ns = 1e9*(tc_r - tl_x) - td_l_ns

  let td_h_ns_$mode = td_h_ns
  let td_l_ns_$mode = td_l_ns
  let rounding_ns_$mode = rounding_ns
  let clk_fall_ns_$mode = clk_fall_ns
  let clk_rise_ns_$mode = clk_rise_ns
  print td_h_ns_$mode td_l_ns_$mode rounding_ns_$mode clk_fall_ns_$mode clk_rise_ns_$mode

  * A failed measure keeps its old value, so the next mode starts without them.
  unlet th_x th_p th_n tl_x tl_p tl_n tr_a tr_b tc_f tc_r td_h_ns td_l_ns rounding_ns clk_fall_ns clk_rise_ns
end
.endc
.end
