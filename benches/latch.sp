latch switch drive overlap, clock delay and power-down

* SUPPLIES AND INPUTS
* R at 1.5 us and S at 2.5 us flip the latch. Both are high from 3.55 to 3.6 us.
* PD returns at 5 us from the discharge state that R set at 4.5 us.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0)
vs ss 0 pwl(0 0 2.5u 0 2.501u {vdd} 2.6u {vdd} 2.601u 0 3.55u 0 3.551u {vdd} 3.65u {vdd} 3.651u 0)
vr rs 0 pwl(0 0 1.5u 0 1.501u {vdd} 1.6u {vdd} 1.601u 0 3.5u 0 3.501u {vdd} 3.6u {vdd} 3.601u 0
+ 4.5u 0 4.501u {vdd} 4.6u {vdd} 4.601u 0)
rpd pds pd 1k
rs ss s 1k
rr rs r 1k

* BLOCK AND LOADS
x1 vddl 0 pd s r swp swpd swn swnd clk clkb nr_latch
cp swp 0 5f
cpd swpd 0 5f
cn swn 0 5f
cnd swnd 0 5f
cck clk 0 50f
cckb clkb 0 50f
xlp clkl clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xln clkl clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xlbp clkbl clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xlbn clkbl clkb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

.csparam hv_c = {vdd/2}
.csparam vdd_c = {vdd}

.control
set num_threads=1
save v(s) v(r) v(swp) v(swpd) v(swn) v(swnd) v(clk) v(clkb) v(x1.q) i(vddl)
tran 10p 6u 0 0.1n
let lo = 0.1*vdd_c
let hi = 0.9*vdd_c

* OVERLAP
* Positive means both PMOS gates are low (both NMOS gates high) for that long.
meas tran tpd1 when v(swpd)=$&hv_c fall=1 td=1.4u
meas tran tp1 when v(swp)=$&hv_c rise=1 td=1.4u
meas tran tn1 when v(swn)=$&hv_c rise=1 td=1.4u
meas tran tnd1 when v(swnd)=$&hv_c fall=1 td=1.4u
meas tran tp2 when v(swp)=$&hv_c fall=1 td=2.4u
meas tran tpd2 when v(swpd)=$&hv_c rise=1 td=2.4u
meas tran tnd2 when v(swnd)=$&hv_c rise=1 td=2.4u
meas tran tn2 when v(swn)=$&hv_c fall=1 td=2.4u
let ovl_p_dis_ns = (tp1 - tpd1)*1e9
let ovl_n_dis_ns = (tnd1 - tn1)*1e9
let ovl_p_chg_ns = (tpd2 - tp2)*1e9
let ovl_n_chg_ns = (tn2 - tnd2)*1e9
let ovl_p_min_ns = min(ovl_p_dis_ns, ovl_p_chg_ns)
let ovl_n_min_ns = min(ovl_n_dis_ns, ovl_n_chg_ns)
print ovl_p_dis_ns ovl_p_chg_ns ovl_n_dis_ns ovl_n_chg_ns ovl_p_min_ns ovl_n_min_ns

* CLOCK DELAY
meas tran tr1 when v(r)=$&hv_c rise=1 td=1.4u
meas tran tc1 when v(clk)=$&hv_c fall=1 td=1.4u
meas tran ts2 when v(s)=$&hv_c rise=1 td=2.4u
meas tran tc2 when v(clk)=$&hv_c rise=1 td=2.4u
let tq_r_ns = (tc1 - tr1)*1e9
let tq_s_ns = (tc2 - ts2)*1e9
let tq_ns = max(tq_r_ns, tq_s_ns)
print tq_r_ns tq_s_ns tq_ns

* SET WINS
meas tran q_both find v(x1.q) at=3.59u
meas tran q_after find v(x1.q) at=3.8u
let set_wins = (q_both gt hi)*(q_after gt hi)
print set_wins

* POWER-DOWN
meas tran ck1 find v(clk) at=0.9u
meas tran ckb1 find v(clkb) at=0.9u
meas tran p1 find v(swp) at=0.9u
meas tran pd1 find v(swpd) at=0.9u
meas tran n1 find v(swn) at=0.9u
meas tran nd1 find v(swnd) at=0.9u
meas tran q_dis find v(x1.q) at=4.9u
meas tran ck2 find v(clk) at=5.4u
meas tran ckb2 find v(clkb) at=5.4u
meas tran p2 find v(swp) at=5.4u
meas tran pd2 find v(swpd) at=5.4u
meas tran n2 find v(swn) at=5.4u
meas tran nd2 find v(swnd) at=5.4u
let pd_start = (ck1 lt lo)*(ckb1 gt hi)*(p1 lt lo)*(pd1 gt hi)*(n1 lt lo)*(nd1 gt hi)
let pd_from_dis = (q_dis lt lo)*(ck2 lt lo)*(ckb2 gt hi)*(p2 lt lo)*(pd2 gt hi)*(n2 lt lo)*(nd2 gt hi)
let pd_ok = pd_start*pd_from_dis
print pd_ok

* STATIC CURRENT
meas tran i_static avg i(vddl) from=3.0u to=3.4u
let ilatch_na = -i_static*1e9
print ilatch_na
.endc
.end
