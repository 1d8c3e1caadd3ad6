comparator delay, supply current and threshold kickback
* The ramp current scales as VDD/R, and R moves with VDD across the locked corners,
* so the slope is taken as the square of VDD: 0.36 mV/ns at ss_cold, 0.45 at tt.
.param slope = {0.45e6*(vdd/1.8)**2}
.param vh = {0.75*vdd}
.param vl = {0.25*vdd}
.param tri_lo = {vl - 0.02}
.param tri_hi = {vh + 0.015}
.param tri_end = {vl - 0.015}
.param t0 = 3u
.param t1 = {t0 + (tri_hi - tri_lo)/slope}
.param t2 = {t1 + (tri_hi - tri_end)/slope}

* SUPPLIES
vddn vddn 0 {vdd}
vddp vddp 0 {vdd}
vssn vssn 0 0
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pds pd 1k

* RAMP AND FILTERED THRESHOLDS
* One slow triangle from below VL to past VH and back, so each comparator sees its own crossing.
vtri tris 0 pwl(0 {tri_lo} {t0} {tri_lo} {t1} {tri_hi} {t2} {tri_end})
rtri tris tri 1k
ctri tri 0 5p
vvh vhs 0 {vh}
rvh vhs vh 200k
cvh vh 0 2p
vvl vls 0 {vl}
rvl vls vlf 200k
cvl vlf 0 2p

* BIAS
* The reference current stops in PD, as it does from nr_bias.
ibn vddn ibn pwl(0 0 1u 0 1.001u 1.14u)
ibp ibp 0 pwl(0 0 1u 0 1.001u 1.14u)

* BLOCKS UNDER TEST
xn vddn vssn pd tri vh r ibn nr_cmp_n
xp vddp 0 pd vlf tri s ibp nr_cmp_p
cr r 0 10f
cs s 0 10f

.csparam vh_c = {vh}
.csparam vl_c = {vl}
.csparam vdd_c = {vdd}
.csparam t0_c = {t0}
.csparam t1_c = {t1}
.csparam tmid_a = {t0 + 0.3*(t1 - t0)}
.csparam tmid_b = {t0 + 0.5*(t1 - t0)}
.csparam tstop = {t2 + 0.4u}

.control
set num_threads=1
save v(tri) v(vh) v(vlf) v(r) v(s) i(vssn) i(vddp)
tran 0.2n $&tstop 0 1n
let half = vdd_c/2

* POWER-DOWN
meas tran r_pd find v(r) at=0.9u
meas tran s_pd find v(s) at=0.9u
meas tran ipd_n find i(vssn) at=0.9u
meas tran ipd_p find i(vddp) at=0.9u
let pd_cmp_ok = (r_pd lt 0.1*vdd_c)*(s_pd lt 0.1*vdd_c)
let ipd_cmp_na = (ipd_n - ipd_p)*1e9
print pd_cmp_ok ipd_cmp_na

* DELAYS
* Timed from TRI crossing the threshold node itself, and from TRI crossing the
* undisturbed threshold (the _src figures, which include the kickback held at the crossing).
let dh = v(tri) - v(vh)
let dl = v(tri) - v(vlf)
meas tran tch when dh=0 rise=1 td=$&t0_c
meas tran tchs when v(tri)=$&vh_c rise=1 td=$&t0_c
meas tran tr when v(r)=$&half rise=1 td=$&t0_c
meas tran tcl when dl=0 fall=1 td=$&t1_c
meas tran tcls when v(tri)=$&vl_c fall=1 td=$&t1_c
meas tran ts when v(s)=$&half rise=1 td=$&t1_c
let tdh_ns = (tr - tch)*1e9
let tdl_ns = (ts - tcl)*1e9
let tdh_src_ns = (tr - tchs)*1e9
let tdl_src_ns = (ts - tcls)*1e9
print tdh_ns tdl_ns tdh_src_ns tdl_src_ns

* SUPPLY CURRENT
* Mid-ramp, both outputs low. IBN enters through the block, so VSS carries the whole of nr_cmp_n.
meas tran in_avg avg i(vssn) from=$&tmid_a to=$&tmid_b
meas tran ip_avg avg i(vddp) from=$&tmid_a to=$&tmid_b
let icmp_n_ua = in_avg*1e6
let icmp_p_ua = -ip_avg*1e6
print icmp_n_ua icmp_p_ua

* KICKBACK
meas tran vh_max max v(vh) from=$&t0_c
meas tran vh_min min v(vh) from=$&t0_c
meas tran vl_max max v(vlf) from=$&t0_c
meas tran vl_min min v(vlf) from=$&t0_c
let kick_vh_mv = 1000*max(vh_max - vh_c, vh_c - vh_min)
let kick_vl_mv = 1000*max(vl_max - vl_c, vl_c - vl_min)
print kick_vh_mv kick_vl_mv

* BIAS RANGE
alter @ibn[pwl] = [ 0 0 1u 0 1.001u 0.8u ]
alter @ibp[pwl] = [ 0 0 1u 0 1.001u 0.8u ]
tran 0.2n $&tstop 0 1n
let half = vdd_c/2
let dh = v(tri) - v(vh)
let dl = v(tri) - v(vlf)
meas tran tch_lo when dh=0 rise=1 td=$&t0_c
meas tran tr_lo when v(r)=$&half rise=1 td=$&t0_c
meas tran tcl_lo when dl=0 fall=1 td=$&t1_c
meas tran ts_lo when v(s)=$&half rise=1 td=$&t1_c
let tdh_lo_ns = (tr_lo - tch_lo)*1e9
let tdl_lo_ns = (ts_lo - tcl_lo)*1e9
print tdh_lo_ns tdl_lo_ns

alter @ibn[pwl] = [ 0 0 1u 0 1.001u 1.6u ]
alter @ibp[pwl] = [ 0 0 1u 0 1.001u 1.6u ]
tran 0.2n $&tstop 0 1n
let half = vdd_c/2
let dh = v(tri) - v(vh)
let dl = v(tri) - v(vlf)
meas tran tch_hi when dh=0 rise=1 td=$&t0_c
meas tran tr_hi when v(r)=$&half rise=1 td=$&t0_c
meas tran tcl_hi when dl=0 fall=1 td=$&t1_c
meas tran ts_hi when v(s)=$&half rise=1 td=$&t1_c
let tdh_hi_ns = (tr_hi - tch_hi)*1e9
let tdl_hi_ns = (ts_hi - tcl_hi)*1e9
print tdh_hi_ns tdl_hi_ns
.endc
.end
