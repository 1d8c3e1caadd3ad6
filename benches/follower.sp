Threshold and mid-ramp followers: loop gain, DC error, supply current and load steps

.param ibias=1.14u
.param iload=2.3u
.param rladder=110k
.param qkick=10f
* The fast carrier (fsel = 1) doubles the twin current that the mid follower carries.
.param fsel=0

* SUPPLIES AND CONTROL
vvdd vdd 0 {vdd}
vvss vss 0 0
vpd pd_drive 0 0
rpd pd_drive pd 1k

* VH FOLLOWER
vdd_h vdd_h 0 {vdd}
vin_h in_h_drive 0 {0.75*vdd}
rin_h in_h_drive in_h {rladder}
ibn_h vdd ibn_h {ibias}
xvh vdd_h vss pd in_h vh ibn_h fo_hc fo_hc nr_fol_n
cgate_h vh 0 0.5p
ikick_h 0 vh pulse(0 {qkick/1n} 1u 0.1n 0.1n 1n 10u)

* VL FOLLOWER
vdd_l vdd_l 0 {vdd}
vin_l in_l_drive 0 {0.25*vdd}
rin_l in_l_drive in_l {rladder}
ibp_l ibp_l 0 {ibias}
xvl vdd_l vss pd in_l vl ibp_l fo_lc fo_lc nr_fol_p
cgate_l vl 0 0.5p
ikick_l vl 0 pulse(0 {qkick/1n} 1u 0.1n 0.1n 1n 10u)

* MID FOLLOWER, SOURCING AND SINKING
vdd_ms vdd_ms 0 {vdd}
vin_m in_m_drive 0 {0.5*vdd}
rin_ms in_m_drive in_ms {rladder}
ibn_ms vdd ibn_ms {ibias}
xms vdd_ms vss pd in_ms vm_src ibn_ms fo_msc fo_msc nr_fol_mid
csw_ms vm_src 0 0.1p
iload_ms vm_src 0 {iload*(1 + fsel)}

vdd_mk vdd_mk 0 {vdd}
rin_mk in_m_drive in_mk {rladder}
ibn_mk vdd ibn_mk {ibias}
xmk vdd_mk vss pd in_mk vm_snk ibn_mk fo_mkc fo_mkc nr_fol_mid
csw_mk vm_snk 0 0.1p
iload_mk 0 vm_snk {iload*(1 + fsel)}

* MID FOLLOWER UNDER THE SQUARE LOAD
* The square keeps its 4 us period in both modes, so that each half-period ends settled.
vdd_mq vdd_mq 0 {vdd}
rin_mq in_m_drive in_mq {rladder}
ibn_mq vdd ibn_mq {ibias}
xmq vdd_mq vss pd in_mq vm_sq ibn_mq fo_mqc fo_mqc nr_fol_mid
csw_mq vm_sq 0 0.1p
iload_mq vm_sq 0 pulse({-iload*(1 + fsel)} {iload*(1 + fsel)} 2u 1n 1n 2u 4u)

* MID FOLLOWER UNLOADED
vdd_m0 vdd_m0 0 {vdd}
rin_m0 in_m_drive in_m0 {rladder}
ibn_m0 vdd ibn_m0 {ibias}
xm0 vdd_m0 vss pd in_m0 vm_0 ibn_m0 fo_m0c fo_m0c nr_fol_mid
csw_m0 vm_0 0 0.1p

* LOOP GAIN
* Each loop is broken between the FO and FB pins. The inductor closes it at DC and the
* capacitor injects the AC.
vinject inject 0 dc 0 ac 1

vin_ho in_ho_drive 0 {0.75*vdd}
rin_ho in_ho_drive in_ho {rladder}
ibn_ho vdd ibn_ho {ibias}
xvh_loop vdd vss pd in_ho vh_o ibn_ho fo_h fb_h nr_fol_n
cgate_ho vh_o 0 0.5p
lbreak_h fo_h fb_h 1g
cinject_h inject fb_h 1

vin_lo in_lo_drive 0 {0.25*vdd}
rin_lo in_lo_drive in_lo {rladder}
ibp_lo ibp_lo 0 {ibias}
xvl_loop vdd vss pd in_lo vl_o ibp_lo fo_l fb_l nr_fol_p
cgate_lo vl_o 0 0.5p
lbreak_l fo_l fb_l 1g
cinject_l inject fb_l 1

rin_mso in_m_drive in_mso {rladder}
ibn_mso vdd ibn_mso {ibias}
xms_loop vdd vss pd in_mso vm_src_o ibn_mso fo_ms fb_ms nr_fol_mid
csw_mso vm_src_o 0 0.1p
iload_mso vm_src_o 0 {iload*(1 + fsel)}
lbreak_ms fo_ms fb_ms 1g
cinject_ms inject fb_ms 1

rin_mko in_m_drive in_mko {rladder}
ibn_mko vdd ibn_mko {ibias}
xmk_loop vdd vss pd in_mko vm_snk_o ibn_mko fo_mk fb_mk nr_fol_mid
csw_mko vm_snk_o 0 0.1p
iload_mko 0 vm_snk_o {iload*(1 + fsel)}
lbreak_mk fo_mk fb_mk 1g
cinject_mk inject fb_mk 1

.control
set num_threads=1
save vh in_h vl in_l vm_src in_ms vm_snk in_mk vm_sq in_mq vm_0 in_m0
+ fo_h fb_h fo_l fb_l fo_ms fb_ms fo_mk fb_mk i(vdd_h) i(vdd_l) i(vdd_ms) i(vdd_mk) i(vdd_mq)
+ i(vdd_m0)

* DC ERROR AND SUPPLY CURRENT
op
let vh_err_mv = 1000*(v(vh) - v(in_h))
let vl_err_mv = 1000*(v(vl) - v(in_l))
let vmid_src_mv = 1000*(v(vm_src) - v(in_ms))
let vmid_snk_mv = 1000*(v(vm_snk) - v(in_mk))
let vmid_err_mv = vmid_src_mv
if abs(vmid_snk_mv) > abs(vmid_src_mv)
  let vmid_err_mv = vmid_snk_mv
end
let vmid_idle_mv = 1000*(v(vm_0) - v(in_m0))
* Bias currents are counted with the block. An IBN block takes its bias from upstream, so the
* source is added, and the two load cases of the mid follower are averaged.
let ifol_n_ua = 1e6*(@ibn_h[dc] - i(vdd_h))
let ifol_p_ua = -1e6*i(vdd_l)
let ifol_mid_ua = 1e6*(@ibn_ms[dc] - (i(vdd_ms) + i(vdd_mk))/2)
let ifol_mid_idle_ua = 1e6*(@ibn_m0[dc] - i(vdd_m0))
echo vh_err_mv = $&vh_err_mv
echo vl_err_mv = $&vl_err_mv
echo vmid_err_mv = $&vmid_err_mv
echo vmid_src_mv = $&vmid_src_mv
echo vmid_snk_mv = $&vmid_snk_mv
echo vmid_idle_mv = $&vmid_idle_mv
echo ifol_n_ua = $&ifol_n_ua
echo ifol_p_ua = $&ifol_p_ua
echo ifol_mid_ua = $&ifol_mid_ua
echo ifol_mid_idle_ua = $&ifol_mid_idle_ua

* PHASE MARGIN
ac dec 40 10 1g
let t_vh = -v(fo_h)/v(fb_h)
let t_vl = -v(fo_l)/v(fb_l)
let t_src = -v(fo_ms)/v(fb_ms)
let t_snk = -v(fo_mk)/v(fb_mk)
* The lowest margin over all unity crossings is kept, 999 if there is none.
foreach loop vh vl src snk
  let tdb = db(t_$loop)
  let tph = 180/pi*cph(t_$loop)
  let npt = length(tdb)
  let k = 1
  let pm = 999
  let fu = 0
  while k < npt
    if (tdb[k-1] >= 0 and tdb[k] < 0) or (tdb[k-1] < 0 and tdb[k] >= 0)
      let frac = tdb[k-1]/(tdb[k-1] - tdb[k])
      let pmk = 180 + tph[k-1] + frac*(tph[k] - tph[k-1])
      if pmk < pm
        let pm = pmk
        let fu = real(frequency[k])
      end
    end
    let k = k + 1
  end
  let pm_$loop = pm
  let fu_$loop = fu/1e6
end
let pm_mid = pm_src
if pm_snk < pm_src
  let pm_mid = pm_snk
end
echo pm_vh_deg = $&pm_vh
echo pm_vl_deg = $&pm_vl
echo pm_mid_deg = $&pm_mid
echo pm_mid_src_deg = $&pm_src
echo pm_mid_snk_deg = $&pm_snk
echo fu_vh_mhz = $&fu_vh
echo fu_vl_mhz = $&fu_vl
echo fu_mid_mhz = $&fu_src

* KICKBACK AND SQUARE LOAD
* The loop-break parts stall the transient at ff_hot, so they are shorted and opened first.
alter lbreak_h = 1e-6
alter lbreak_l = 1e-6
alter lbreak_ms = 1e-6
alter lbreak_mk = 1e-6
alter cinject_h = 1e-18
alter cinject_l = 1e-18
alter cinject_ms = 1e-18
alter cinject_mk = 1e-18
tran 2n 10u
let kick_h = 1000*(v(vh) - v(in_h))
let kick_l = 1000*(v(vl) - v(in_l))
meas tran vh_base_mv find kick_h at=0.99u
meas tran vh_kick_mv max kick_h from=1u to=1.2u
meas tran vh_late_mv find kick_h at=2.99u
meas tran vl_base_mv find kick_l at=0.99u
meas tran vl_kick_mv min kick_l from=1u to=1.2u
meas tran vl_late_mv find kick_l at=2.99u
let vh_kick_res_uv = 1000*(vh_late_mv - vh_base_mv)
let vl_kick_res_uv = 1000*(vl_late_mv - vl_base_mv)
echo vh_kick_res_uv = $&vh_kick_res_uv
echo vl_kick_res_uv = $&vl_kick_res_uv
let dev = 1000*(v(vm_sq) - v(in_mq))
meas tran vmid_end_src_mv find dev at=7.99u
meas tran vmid_end_snk_mv find dev at=9.99u
meas tran vmid_pk_src_mv min dev from=6u to=8u
meas tran vmid_pk_snk_mv max dev from=8u to=10u
meas tran vmid_mean_mv avg dev from=6u to=10u
* Supply of the loaded copy over one period, its bias current included
meas tran i_sq_supply avg i(vdd_mq) from=6u to=10u
let ifol_mid_sq_ua = 1e6*(@ibn_mq[dc] - i_sq_supply)
echo ifol_mid_sq_ua = $&ifol_mid_sq_ua
* Settling is taken at the last point more than 1 mV from the end value of each half-period.
let tq = time
let nq = length(tq)
let settle_ns = 0
foreach edge 6e-6 8e-6
  let t0 = $edge
  let vend = vmid_end_src_mv
  if t0 > 7e-6
    let vend = vmid_end_snk_mv
  end
  let k = 0
  let tlast = t0
  while k < nq
    if tq[k] > t0 and tq[k] < t0 + 1.99e-6
      if abs(dev[k] - vend) > 1
        let tlast = tq[k]
      end
    end
    let k = k + 1
  end
  if 1e9*(tlast - t0) > settle_ns
    let settle_ns = 1e9*(tlast - t0)
  end
end
echo vmid_settle_ns = $&settle_ns
.endc

.end
