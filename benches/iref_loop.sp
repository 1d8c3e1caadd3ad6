reference current loop, loop gain broken at the mirror gate line
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS
vpd pd_drive 0 0
rpd pd_drive pd 1k
* nonaramp.trimmed rewrites the code for its runs at codes 0, 255 and the trimmed code.
.param code=97
vt0 t0_drive 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5_drive 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 t6_drive 0 {vdd*(floor(code/64)-2*floor(code/128))}
vt7 t7_drive 0 {vdd*(floor(code/128)-2*floor(code/256))}
rt0 t0_drive trim0 1k
rt1 t1_drive trim1 1k
rt2 t2_drive trim2 1k
rt3 t3_drive trim3 1k
rt4 t4_drive trim4 1k
rt5 t5_drive trim5 1k
rt6 t6_drive trim6 1k
rt7 t7_drive trim7 1k
.param fsel=0
vfsel fsel_drive 0 {vdd*fsel}
rfsel fsel_drive fsel 1k

* BLOCKS UNDER TEST
xladder vdd vss pd fsel vh_r vm_r vl_r nr_ladder
xr5 vdd vss pd node trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 nr_r5
xota vdd vss pd node vm_r ota_out nr_ota

* LOOP BREAK
* The inductor closes the loop for the operating point, and the capacitor
* drives the gate line alone in AC.
lbreak ota_out vgp 1g
cinject vgp inject 1
vinject inject 0 dc 0 ac 1

* CORE AND BIAS
* The gate line beyond the break feeds the real core and bias. A replica of both
* stays on the OTA side, its NODE following the real one, so the OTA sees its
* real load. The ramp is frozen in the charge state with TRI held mid-range.
xbias vdd vss pd vgp vcp vcn ib_foln ib_folp ib_folmid ib_cmpn ib_cmpp nr_bias
xcore vdd vss pd fsel vgp vcp vcn node swp swpd swn swnd vmid tri nr_core
xbias_r vdd vss pd ota_out vcp_r vcn_r ibr_foln ibr_folp ibr_folmid ibr_cmpn ibr_cmpp nr_bias
xcore_r vdd vss pd fsel ota_out vcp_r vcn_r node_r swp swpd swn swnd vmid tri_r nr_core
enode node_r 0 node 0 1
etri tri_r 0 tri 0 1
vswp swp 0 0
vswpd swpd 0 {vdd}
vswn swn 0 0
vswnd swnd 0 {vdd}
vtri tri 0 {vdd/2}
vmid vmid 0 {vdd/2}
* bias lines into diode loads like the followers' and comparators'
xdn1 ib_foln ib_foln vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdn2 ib_cmpn ib_cmpn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdn3 ib_folmid ib_folmid vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdp1 ib_folp ib_folp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
xdp2 ib_cmpp ib_cmpp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
xdn4 ibr_foln ibr_foln vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdn5 ibr_cmpn ibr_cmpn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdn6 ibr_folmid ibr_folmid vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdp3 ibr_folp ibr_folp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
xdp4 ibr_cmpp ibr_cmpp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1

.control
set num_threads=1
save v(ota_out) v(vgp) v(node) v(vm_r) i(vtri)
op
let iref = i(vtri)*1e6
let offset = (v(node)-v(vm_r))*1000
let level = v(ota_out)
set iref_text = $&iref
set offset_text = $&offset
set level_text = $&level

* LOOP GAIN
ac dec 40 0.1 1g
let loop = -v(ota_out)/v(vgp)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let ugf_hz = -1
meas ac ugf_hz when loop_db=0 fall=1
let phase_ugf_deg = 0
meas ac phase_ugf_deg find loop_ph at=ugf_hz
let pm = 180 + phase_ugf_deg
if ugf_hz < 0
  let pm = -999
end
let gain = loop_db[0]

* POLE AT NODE
let node_db = db(v(node)/v(vgp))
let node_corner = node_db[0] - 3
let node_pole_hz = -1
meas ac node_pole_hz when node_db=node_corner fall=1
let ugf = ugf_hz/1000
let ratio = node_pole_hz/ugf_hz

echo "pm_deg = $&pm"
echo "dc_gain_db = $&gain"
echo "ugf_khz = $&ugf"
echo "node_pole_over_ugf = $&ratio"
echo "iref_ua = $iref_text"
echo "node_offset_mv = $offset_text"
echo "vgp_v = $level_text"
.endc
.end
