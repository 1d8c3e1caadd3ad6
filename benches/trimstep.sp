reference current at every trim code, closed loop
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS
vpd pd_drive 0 0
rpd pd_drive pd 1k
* The code is swept as a voltage, and each bit is decoded from it.
vcode code 0 0
bt0 t0_drive 0 v={vdd*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))}
bt1 t1_drive 0 v={vdd*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))}
bt2 t2_drive 0 v={vdd*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))}
bt3 t3_drive 0 v={vdd*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))}
bt4 t4_drive 0 v={vdd*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))}
bt5 t5_drive 0 v={vdd*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))}
bt6 t6_drive 0 v={vdd*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))}
rt0 t0_drive trim0 1k
rt1 t1_drive trim1 1k
rt2 t2_drive trim2 1k
rt3 t3_drive trim3 1k
rt4 t4_drive trim4 1k
rt5 t5_drive trim5 1k
rt6 t6_drive trim6 1k

* BLOCKS UNDER TEST
xladder vdd vss pd vh_r vm_r vl_r nr_ladder
xr5 vdd vss pd node trim0 trim1 trim2 trim3 trim4 trim5 trim6 nr_r5
xota vdd vss pd node vm_r vgp nr_ota

* CORE AND BIAS, RAMP FROZEN IN THE CHARGE STATE
xbias vdd vss pd vgp vcp vcn ib_foln ib_folp ib_folmid ib_cmpn ib_cmpp nr_bias
xcore vdd vss pd vgp vcp vcn node swp swpd swn swnd vmid tri nr_core
vswp swp 0 0
vswpd swpd 0 {vdd}
vswn swn 0 0
vswnd swnd 0 {vdd}
vtri tri 0 {vdd/2}
vmid vmid 0 {vdd/2}
xdn1 ib_foln ib_foln vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdn2 ib_cmpn ib_cmpn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdn3 ib_folmid ib_folmid vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xdp1 ib_folp ib_folp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
xdp2 ib_cmpp ib_cmpp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1

.control
set num_threads=1
save i(vtri) v(node) v(vm_r)
dc vcode 0 127 1
let iref = i(vtri)
let lower = iref[0,126]
let upper = iref[1,127]
let step = 100*abs(lower/upper-1)
let step_max = vecmax(step)
let i44 = iref[44]*1e6
let ratio_min = iref[127]/iref[44]
let ratio_max = iref[0]/iref[44]
let offset_max = 1000*vecmax(abs(v(node)-v(vm_r)))
echo "step_max_pct = $&step_max"
echo "iref_code44_ua = $&i44"
echo "code_min_ratio = $&ratio_min"
echo "code_max_ratio = $&ratio_max"
echo "node_offset_max_mv = $&offset_max"
.endc
.end
