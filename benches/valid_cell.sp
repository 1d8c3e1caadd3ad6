nr_valid alone: release and fall-back against VREF, idle currents, PORB gating
.param tslow=100u

* SUPPLY, REFERENCE AND A SLOW VH SWEEP
* VH runs from 0.2 V below VREF to its working level, three quarters of VDD, and back, at under
* 7 mV/us, far slower than the VH filter.
vsup vdd 0 {vdd}
vref vref 0 {vdd/2}
vh vh 0 pwl(0 {vdd/2-0.2} {tslow} {0.75*vdd} {2*tslow} {vdd/2-0.2})
vporb porb 0 {vdd}
vpd pd 0 0

* CELL UNDER TEST
* Run by hand on 2026-12-23 with ngspice's model check on (no ng_nomodcheck) and the combined
* models, this deck ran through at ss, 1.62 V, -40 C, at tt, 1.8 V, 27 C and at ff, 1.98 V, 85 C.
* A tail of one L=20 device stopped it at ss on a negative Pclm.
xdut vdd 0 pd vh vref porb resetb nr_valid
cload resetb 0 5f

* HELD BY PORB, AND IN POWER-DOWN
* Each copy runs on a supply of its own, so it adds nothing to the current on vsup. In
* power-down the ladder's taps sit at VDD.
vsupb vddb 0 {vdd}
xporb vddb 0 pd vddb vref 0 porheld nr_valid
cporb porheld 0 5f
vsupd vddd 0 {vdd}
xdown vddd 0 vddd vddd vddd vddd downheld nr_valid
cdown downheld 0 5f

.csparam vdd_c = {vdd}
.csparam tslow_c = {tslow}

.control
set num_threads=1
save v(vh) v(vref) v(resetb) i(vsup) v(porheld) v(downheld) i(vsupd)
tran 100n 200u 0 100n
let half = v(resetb) - 0.5*vdd_c
meas tran t_release when half=0 rise=1
meas tran t_fall when half=0 fall=1
meas tran vh_release find v(vh) at=$&t_release
meas tran vh_fall find v(vh) at=$&t_fall
let release_mv = 1e3*(vh_release - vdd_c/2)
let fall_mv = 1e3*(vh_fall - vdd_c/2)
let hysteresis_mv = release_mv - fall_mv

* CURRENTS
* Held: VH 0.2 V below VREF at the start. Released: VH at its working level at the turn.
* The released current is averaged across the turn, where the gate currents cancel.
let t_before = tslow_c - 2e-6
let t_after = tslow_c + 2e-6
meas tran i_held avg i(vsup) from=1u to=5u
meas tran i_released avg i(vsup) from=$&t_before to=$&t_after
meas tran i_down avg i(vsupd) from=1u to=5u
let held_ua = -1e6*i_held
let released_na = -1e9*i_released
let ipd_na = -1e9*i_down

* OUTPUTS OF THE HELD COPIES
meas tran porb_held_v max v(porheld) from=1u to=200u
meas tran down_held_v max v(downheld) from=1u to=200u
print release_mv fall_mv hysteresis_mv held_ua released_na ipd_na porb_held_v down_held_v
.endc
.end
