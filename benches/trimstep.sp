reference current at every trim code, closed loop
.include $ROOT/benches/reference_dc.spice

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
