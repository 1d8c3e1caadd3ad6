* model_ramp: ramp currents and capacitance, thresholds, comparator trip points and noise densities in both carrier modes
.include $ROOT/spice/nr_ramp.spice
.include $ROOT/benches/trim_pins.spice
.include $ROOT/benches/loads.spice
.param code=97

* SUPPLY AND POWER-DOWN
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vpd pd_s 0 0
rpd pd_s pd 1k

* RAMP GENERATOR, LOOP OPEN AT THE LATCH
* The latch and nr_valid are loads only. The four drive lines come from the bench, in the
* charge state at first. PWL sources hold their first value for .op and .noise, and are
* rewritten for the transient at the end.
xramp vdd 0 pd fsel t0 t1 t2 t3 t4 t5 t6 t7 tri s r swp swpd swn swnd vh vm_r nr_ramp
xvalid vdd 0 pd vh vm_r vdd resetb nr_valid
cw_vh vh 0 10f
cw_vm_r vm_r 0 10f
cw_resetb resetb 0 5f
xlatch vdd 0 pd s r lswp lswpd lswn lswnd clk clkb nr_latch
cw_s s 0 5f
cw_r r 0 5f
cw_lswp lswp 0 5f
cw_lswpd lswpd 0 5f
cw_lswn lswn 0 5f
cw_lswnd lswnd 0 5f
vswp swp_s 0 pwl(0 0)
vswpd swpd_s 0 pwl(0 {vdd})
vswn swn_s 0 pwl(0 0)
vswnd swnd_s 0 pwl(0 {vdd})
rswp swp_s swp 1k
rswpd swpd_s swpd 1k
rswn swn_s swn 1k
rswnd swnd_s swnd 1k

* TRI HELD, ITS CURRENT SENSED
* v(isense) is the current into TRI in uA, from a controlled source that adds no noise.
vtri tri_s 0 pwl(0 {vdd/2}) ac 1
vsense tri_s tri 0
hsense isense 0 vsense 1e6

* CARRIER MODES
* Both modes run in one deck. FSEL is set through the pin's own source before each mode's
* operating point, and every file and figure carries the mode's name.
.csparam fsel_slow = 0
.csparam fsel_fast = {vdd}
.csparam vdd_c = {vdd}
.csparam vdd_half = {vdd/2}

.control
set num_threads=1
foreach mode slow fast
  let level = fsel_$mode
  alter @vfsel[dc] = $&level
  alter @vtri[pwl] = [ 0 $&vdd_half ]
  alter @vswp[pwl] = [ 0 0 ]
  alter @vswpd[pwl] = [ 0 $&vdd_c ]
  alter @vswn[pwl] = [ 0 0 ]
  alter @vswnd[pwl] = [ 0 $&vdd_c ]

  * THRESHOLDS
  op
  let vh_v = v(vh)
  let vl_v = v(xramp.vl)
  let vmid_v = v(xramp.vmid)
  let vdd_v = v(vsup)
  let vh_v_$mode = vh_v
  let vl_v_$mode = vl_v
  let vmid_v_$mode = vmid_v
  let vdd_v_$mode = vdd_v
  print vh_v_$mode vl_v_$mode vmid_v_$mode vdd_v_$mode
  set vdd = "$&vdd_v"
  set vh = "$&vh_v"
  set vl = "$&vl_v"
  let mid_v = 0.5*(vh_v + vl_v)
  set mid = "$&mid_v"
  let lo_v = vl_v - 0.1
  set lo = "$&lo_v"
  let hi_v = vh_v + 0.1
  set hi = "$&hi_v"

  * NOISE DENSITIES, CHARGE STATE, TRI AT MID-RAMP
  noise v(isense) vtri dec 20 10 1g
  setplot previous
  wrdata noise_chg_{$mode}.txt onoise_spectrum
  noise v(vh) vtri dec 20 10 1g
  setplot previous
  wrdata noise_vh_{$mode}.txt onoise_spectrum
  noise v(xramp.vl) vtri dec 20 10 1g
  setplot previous
  wrdata noise_vl_{$mode}.txt onoise_spectrum
  noise v(vh, xramp.vl) vtri dec 20 10 1g
  setplot previous
  wrdata noise_vhl_{$mode}.txt onoise_spectrum

  * COMPARATOR INPUT NOISE
  * Taken at the output of each comparator's second stage with TRI at the threshold, where
  * both stages sit balanced and linear. Each output density is referred to TRI by the gain
  * of the same run, so that the two stages' own bandwidth sets the band.
  alter @vtri[pwl] = [ 0 $vh ]
  noise v(xramp.xcmpn.o3) vtri dec 20 10 1g
  setplot previous
  wrdata noise_cmp_h_{$mode}.txt onoise_spectrum inoise_spectrum
  alter @vtri[pwl] = [ 0 $vl ]
  noise v(xramp.xcmpp.o3) vtri dec 20 10 1g
  setplot previous
  wrdata noise_cmp_l_{$mode}.txt onoise_spectrum inoise_spectrum

  * NOISE DENSITY, DISCHARGE STATE
  alter @vtri[pwl] = [ 0 $mid ]
  alter @vswp[pwl] = [ 0 $vdd ]
  alter @vswpd[pwl] = [ 0 0 ]
  alter @vswn[pwl] = [ 0 $vdd ]
  alter @vswnd[pwl] = [ 0 0 ]
  noise v(isense) vtri dec 20 10 1g
  setplot previous
  wrdata noise_dis_{$mode}.txt onoise_spectrum

  * RAMP CURRENTS AND CAPACITANCE
  * TRI is swept up and down at 11 V/ms in each state. Half the sum of the two currents at a
  * voltage is the ramp current there, and half their difference over the slope is the
  * capacitance. A DC sweep would need gmin stepping at every point here.
  alter @vtri[pwl] = [ 0 $lo 20u $lo 120u $hi 220u $lo 240u $lo 340u $hi 440u $lo ]
  alter @vswp[pwl] = [ 0 0 230u 0 230.01u $vdd ]
  alter @vswpd[pwl] = [ 0 $vdd 230u $vdd 230.01u 0 ]
  alter @vswn[pwl] = [ 0 0 230u 0 230.01u $vdd ]
  alter @vswnd[pwl] = [ 0 $vdd 230u $vdd 230.01u 0 ]
  tran 0.5u 440u 0 0.5u
  wrdata sweep_{$mode}.txt v(isense) v(tri) v(vh) v(xramp.vl)
end
.endc
.end
