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
bt7 t7_drive 0 v={vdd*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))}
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
xota vdd vss pd node vm_r vgp nr_ota

* CORE AND BIAS, RAMP FROZEN IN THE CHARGE STATE
xbias vdd vss pd vgp vcp vcn ib_foln ib_folp ib_folmid ib_cmpn ib_cmpp nr_bias
xcore vdd vss pd fsel vgp vcp vcn node swp swpd swn swnd vmid tri nr_core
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
save i(vtri) v(node) v(vm_r) v(vdd) v(code) "xr5.hb[1]" "xr5.gb[1]"
save "xr5.hs[0]" "xr5.hs[1]" "xr5.hs[2]" "xr5.hs[3]" "xr5.hs[4]" "xr5.hs[5]" "xr5.hs[6]" "xr5.hs[7]" "xr5.hs[8]"
save "xr5.gs[0]" "xr5.gs[1]" "xr5.gs[2]" "xr5.gs[3]" "xr5.gs[4]" "xr5.gs[5]" "xr5.gs[6]" "xr5.gs[7]" "xr5.gs[8]"
dc vcode 0 255 1
let iref = i(vtri)
let lower = iref[0,254]
let upper = iref[1,255]
let step = 100*abs(lower/upper-1)
let step_max = vecmax(step)

* CODE OF THE LARGEST STEP
let step_code = -1
let index = 0
while index < 255
  if step[index] >= step_max
    let step_code = index
  end
  let index = index + 1
end

* SWITCH RESISTANCE IN LSB OF ITS LEG
* Each bypass switch is judged at every code that turns it on, against one unit of its own leg.
let unit_hp = v("xr5.hb[1]") - v("xr5.hs[8]")
let unit_gp = v("xr5.gb[1]") - v(node)
let cut_hp = vecmax(v("xr5.hs[0]")/unit_hp)
let cut_gp = vecmax((v(vdd) - v("xr5.gs[0]"))/unit_gp)
let bypass_hp = 0
let bypass_gp = 0
let on = 1 - (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
let this_hp = vecmax(on*(v("xr5.hs[1]") - v("xr5.hs[0]"))/unit_hp)
let this_gp = vecmax(on*(v("xr5.gs[0]") - v("xr5.gs[1]"))/unit_gp)
if this_hp > bypass_hp
  let bypass_hp = this_hp
end
if this_gp > bypass_gp
  let bypass_gp = this_gp
end
let on = 1 - (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
let this_hp = vecmax(on*(v("xr5.hs[2]") - v("xr5.hs[1]"))/unit_hp)
let this_gp = vecmax(on*(v("xr5.gs[1]") - v("xr5.gs[2]"))/unit_gp)
if this_hp > bypass_hp
  let bypass_hp = this_hp
end
if this_gp > bypass_gp
  let bypass_gp = this_gp
end
let on = 1 - (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
let this_hp = vecmax(on*(v("xr5.hs[3]") - v("xr5.hs[2]"))/unit_hp)
let this_gp = vecmax(on*(v("xr5.gs[2]") - v("xr5.gs[3]"))/unit_gp)
if this_hp > bypass_hp
  let bypass_hp = this_hp
end
if this_gp > bypass_gp
  let bypass_gp = this_gp
end
let on = 1 - (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
let this_hp = vecmax(on*(v("xr5.hs[4]") - v("xr5.hs[3]"))/unit_hp)
let this_gp = vecmax(on*(v("xr5.gs[3]") - v("xr5.gs[4]"))/unit_gp)
if this_hp > bypass_hp
  let bypass_hp = this_hp
end
if this_gp > bypass_gp
  let bypass_gp = this_gp
end
let on = 1 - (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
let this_hp = vecmax(on*(v("xr5.hs[5]") - v("xr5.hs[4]"))/unit_hp)
let this_gp = vecmax(on*(v("xr5.gs[4]") - v("xr5.gs[5]"))/unit_gp)
if this_hp > bypass_hp
  let bypass_hp = this_hp
end
if this_gp > bypass_gp
  let bypass_gp = this_gp
end
let on = 1 - (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
let this_hp = vecmax(on*(v("xr5.hs[6]") - v("xr5.hs[5]"))/unit_hp)
let this_gp = vecmax(on*(v("xr5.gs[5]") - v("xr5.gs[6]"))/unit_gp)
if this_hp > bypass_hp
  let bypass_hp = this_hp
end
if this_gp > bypass_gp
  let bypass_gp = this_gp
end
let on = 1 - (floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
let this_hp = vecmax(on*(v("xr5.hs[7]") - v("xr5.hs[6]"))/unit_hp)
let this_gp = vecmax(on*(v("xr5.gs[6]") - v("xr5.gs[7]"))/unit_gp)
if this_hp > bypass_hp
  let bypass_hp = this_hp
end
if this_gp > bypass_gp
  let bypass_gp = this_gp
end
let on = 1 - (floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
let this_hp = vecmax(on*(v("xr5.hs[8]") - v("xr5.hs[7]"))/unit_hp)
let this_gp = vecmax(on*(v("xr5.gs[7]") - v("xr5.gs[8]"))/unit_gp)
if this_hp > bypass_hp
  let bypass_hp = this_hp
end
if this_gp > bypass_gp
  let bypass_gp = this_gp
end

let i97 = iref[97]*1e6
let ratio_min = iref[255]/iref[97]
let ratio_max = iref[0]/iref[97]
let offset_max = 1000*vecmax(abs(v(node)-v(vm_r)))
echo "step_max_pct = $&step_max"
echo "step_max_code = $&step_code"
echo "iref_code97_ua = $&i97"
echo "code_min_ratio = $&ratio_min"
echo "code_max_ratio = $&ratio_max"
echo "node_offset_max_mv = $&offset_max"
echo "bypass_hp_max_lsb = $&bypass_hp"
echo "bypass_gp_max_lsb = $&bypass_gp"
echo "cut_hp_lsb = $&cut_hp"
echo "cut_gp_lsb = $&cut_gp"
.endc
.end
