Ladder taps in both carrier modes, DC

vvdd vdd 0 {vdd}
vpd pd 0 0
vslow fsel_lo 0 0
vfast fsel_hi 0 {vdd}
vsup_s vdd_s 0 {vdd}
xslow vdd_s 0 pd fsel_lo vh_s vm_s vl_s nr_ladder
xfast vdd 0 pd fsel_hi vh_f vm_f vl_f nr_ladder

.control
set num_threads=1
op
let vh_slow_ratio = v(vh_s)/v(vdd)
let vm_slow_ratio = v(vm_s)/v(vdd)
let vl_slow_ratio = v(vl_s)/v(vdd)
let vh_fast_ratio = v(vh_f)/v(vdd)
let vm_fast_ratio = v(vm_f)/v(vdd)
let vl_fast_ratio = v(vl_f)/v(vdd)
let shift_h_mv = 1000*(v(vh_s) - v(vh_f))
let shift_l_mv = 1000*(v(vl_f) - v(vl_s))
let shift_h_pct = 100*(v(vh_s) - v(vh_f))/v(vdd)
let shift_l_pct = 100*(v(vl_f) - v(vl_s))/v(vdd)
let vm_move_uv = 1e6*(v(vm_f) - v(vm_s))
let iladder_ua = -1e6*i(vsup_s)
echo vh_slow_ratio = $&vh_slow_ratio
echo vm_slow_ratio = $&vm_slow_ratio
echo vl_slow_ratio = $&vl_slow_ratio
echo vh_fast_ratio = $&vh_fast_ratio
echo vm_fast_ratio = $&vm_fast_ratio
echo vl_fast_ratio = $&vl_fast_ratio
echo shift_h_mv = $&shift_h_mv
echo shift_l_mv = $&shift_l_mv
echo shift_h_pct = $&shift_h_pct
echo shift_l_pct = $&shift_l_pct
echo vm_move_uv = $&vm_move_uv
echo iladder_ua = $&iladder_ua
.endc

.end
