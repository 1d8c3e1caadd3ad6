# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
runs at the corner named, on the schematic unless an entry says the core was extracted.

## Reference current loop

- **Trim code decode in benches.** `vdd*floor(code/2^n)%2` parsed wrongly in ngspice and gave
  1.975 uA in place of 2.28 uA. Each bit is now decoded as `floor(c/2^n) - 2*floor(c/2^(n+1))`.
- **Operating point lost after .ac.** Figures taken from the op plot vanished once the AC plot
  was current. They are copied to variables before the AC run.
- **OTA phase margin 49 degrees.** The second stage (43 uS into 6 pF) and a right-half-plane
  Miller zero. A 65 kOhm resistor in series with Cc moves the zero into the left half-plane.
- **Loop unstable (-5 degrees) with MP2 matched to the loads.** Its gm was only 20 uS. Loads now
  run in moderate inversion (12/12) and MP2 is 10/2 at nearly the same current density.
- **Weak-inversion MP2 at ff_hot.** A 60/1 MP2 pushed the loads into triode, giving -55 mV
  offset and 49 dB. Fixed by the same resizing.
- **Slow bias start-up.** 864 um2 of gate on the OTA bias line, charged by 0.5 uA, delayed
  start-up by 2.5 us. Cut to 224 um2.
- **Trim carries of 0.81% at ff_hot.** R_hp switch resistance counts k/(k-1) = 2.3 times because
  it moves k. The NMOS bypasses were widened from 24 um to 48 um.
- **Bit 6 shunted by leakage at ff_hot.** LVT (26 nA/um) and L = 0.15 um pfet_01v8 (0.7 nA/um)
  bypass switches leaked across the largest section. They are pfet_01v8 at L = 0.18 um.
- **NODE pole under the crossover at code 255 (eight-bit R5).** With W = 2 um high_po and
  1.2 um generic_po units and the first OTA, the pole sat at 0.75 to 1.0 times the loop
  crossover at code 255 and the margin fell to 46 to 52 degrees. Narrower units alone could not
  reach three times the crossover, because the kit's 2.08 um head allowance and R_gp's poly
  capacitance dominate (W = 1 um and 0.4 um reached only 1.9 MHz at ss_cold). The units are now
  1.41/2.56 (high_po) and 0.5/19.12 (generic_po), and the OTA input degeneration went from
  about 125 kOhm to about 350 kOhm a side, which halves gm1.
- **Start-up lost with heavy degeneration.** At 560 kOhm a side VGP slewed at only 0.05 V/us,
  because the slew is 2 dV/(R Cc) once NODE rests at 0.31 VDD. The first clock edge came near
  17 us and a crossed-film search at tt found no frequency at code 97. 350 kOhm keeps the first
  edge near 10 us at ss_cold with slow films.
- **0.748% step at the 3 to 4 carry at ff_hot.** The 48 um NMOS bypasses counted through k/(k-1).
  They are 72 um, and the largest step is 0.743% at code 0 (ss_cold).
- **Bit decode in the switch check.** `floor(code/128 + 0.01)` read bit 7 as set at code 127 in
  the trimstep deck. Bits are decoded as `floor((code + 0.5)/2^n)`.
- **Bussed net names in ngspice.** `v(xr5.hs[8])` is read as an index and gives an empty vector.
  Such names are quoted, `v("xr5.hs[8]")`.

## Threshold and mid-ramp followers

- **Mirror ratios off by 18 to 40%.** Ratios set by width suffered narrow-width effects, and
  fingers were still 13% off at ss_cold. Every ratio is now built from repeated identical units.
- **Loop gain read from the closed loop.** H/(1-H) put the VH crossover at 3 MHz against a true
  21 MHz, and the mid follower margin 7 degrees high, because the two inputs take different
  paths. Each loop is broken at the amplifier's inverting gate.
- **Stability bench on copies of the cells.** The port list hid the inverting gate, so the first
  bench broke the loop on pasted copies of the netlists, which would go stale. The followers now
  bring out FO and FB, tied together at the top level, and the bench breaks the real cells.
- **VMID margin of 42 degrees while sinking.** The output-stage gate pole follows the output
  current down. A 3.6 kOhm resistor in series with the decoupling capacitor adds a zero.
- **88 mV VMID error at ff_hot.** PMOS units at L = 0.5 um differed through drain voltage between
  the output device and its reference diode. L = 1 um.
- **No crossover at ss_cold with 1.6 uA bias.** The threshold loops crossed at 15 to 27 MHz on
  parasitics, with high-frequency feedthrough. A 0.2 pF capacitor at the follower node.
- **Loop-break parts stalled a transient.** The 1 GH and 1 F parts stalled the ff_hot transient.
  They are altered to a short and an open before the transient.

- **VMID follower could not sink twice the ramp current.** Its class-A sink was 1.5 I_ref
  (3.4 uA at tt), and with FSEL high the twin switch pushes 2 I_ref into VMID in every
  discharge phase, so the output device would cut off and VMID climb each phase. A larger
  class-A sink would have cost 2.3 uA. The output is now class AB: a floating PMOS between
  the gates of the output pair, biased from a small stack, fixes the product of the two gate
  currents, so the output idles at 0.61 uA and sources or sinks well past 2 I_ref. The cell
  draws 3.0 uA idle and 3.7 uA in service at tt, against 5.7 uA before.
- **Idle offset of +2 to +6 mV in the first class-AB draft.** The output units at L 0.5 to 1 um
  saw about 0.9 V of VDS against 0.3 V on their diodes, which unbalanced the control branch.
  The PMOS units are L = 2 um, and the idle offset is -0.3 mV at tt.
- **Fast-mode sink at ff_hot: 46 mV of error and 1.25 us to settle.** The small floating device
  needed so much gate drive that X rose to within 60 mV of VDD and the output mirror left
  saturation. It is now the 2/1 unit: 24 mV and 367 ns, inside the 1 us half-period. L = 4 um
  output units (52 degrees at ff, 1.62 V), 32 output units (53 degrees at tt) and no zero
  resistor (51 degrees) were tried and dropped.
- **Wire estimates on floating nets.** xschem names an unlabelled net on an instance array
  once for each element, so the wire-estimate capacitors first hung on nets of their own.
  DA, TAIL, X, Y, NS and DC are labelled on the drawing.

## Comparators and latch

- **First stage railed.** The high-gain first stage took 44 to 58 ns to leave the rail. A
  187 kOhm resistor from O1 to D1 keeps O1 tracking the ramp.
- **Miller load on O1.** The common-source device copied from the load gave 15 to 17 ns. It now
  drains into a diode, mirrored and compared with a replica on D1.
- **Comparator offset sigma 3.4 mV.** Small undegenerated LVT loads. 47 kOhm degeneration per
  unit gives 1.1 mV, with the drop held near 0.1 V for headroom at ss_cold.
- **VL pulled by 9 to 12 mV.** The nr_cmp_p input pair with its body on TAIL coupled channel and
  depletion charge into VL. Body on VDD and L = 1 um, now 0.4 to 1 mV.
- **Duplicate instance name in the latch.** ngspice stopped with "device already exists".
- **PD bench current.** Bench bias sources kept running in PD and showed 2.3 uA. They stop
  during PD.

## Whole macro

- **Frequency biased by the time step.** At a 20 ns maximum step single periods scattered from
  3907 to 3943 ns at tt and the clock read 254.6 kHz, against 251.7 kHz at a 1 ns step. The
  comparator and latch edges fall between time points. At tt a 2 ns and a 3 ns step both held
  single periods within 0.02% of the 1 ns reference and 5 ns did not (0.3%), but at ff_hot, where
  the edges are fastest, 3 ns left single periods 0.08% off (the stepcheck bench of the crossing
  runs, run once at 3 ns). The benches that time edges first ran at 2 ns (osc, trim, wake) or
  1 ns (glitch).
- **CI over an hour at the 2 ns step.** An osc run took about 2 minutes alone and 7 minutes on a
  loaded machine, and the 93 osc runs of the mismatch rows, five trim searches at each corner
  and the planted faults came to more than an hour on 8 cores; the core bench timed out at
  15 minutes. The edge benches now hold the truncation error tight (trtol=1), so the step
  shrinks at the edges and stays long on the ramps: 20 ns maximum in osc, trim and wake, 5 ns in
  glitch. Single periods agree within 0.0027% and the frequency within 0.0022% of a 1 ns run
  at the default tolerance at tt, ss_cold and ff_hot (stepcheck, in the crossing runs), the
  turnaround departure at tt reads 1.658 mV against 1.661 mV, and an osc run takes about 65 s
  in place of 125 s. reltol=1e-3 at the same step was tried and read the clock 1.2% fast. The osc
  deck measures one period (24 us run in place of 31 us), the wake deck ends at 40 us in place
  of 80 us (at tt the period is settled within 0.01% one period after the first edge, and the
  period at 40 us equals the one at 80 us within 0.0001%), and the trim search was recorded once
  for each circuit and process and read by the other benches of the run (since replaced, see
  the shared search below).
  With these, CI took 33 min 29 s, 24 minutes of it in the 93 osc runs. The osc deck now
  pauses each microsecond from 14 us on and ends once one period after 10 us is in the record,
  so a 250 kHz part stops near 15 us and only a slow one runs to 24 us. With this, CI on a clean
  clone of commit 2596c9d took 8 min 20 s on 8 cores (2026-12-23).
- **osc read a resumed run.** The pauses of the osc deck moved clock edges. At ff, code 157,
  1.8 V and 27 C the paused run (trim search of the CI run of commit 1666cc3, core extracted,
  other blocks schematic) read 251.49 kHz, and the same deck run through in one piece
  read 250.29 kHz, as did a 2 ns step: the fall phase that held the pauses at 16 and 17 us came
  out 19 ns short. The trim search still chose code 157 there but measured code 158 as well,
  and the odd point at ff, 1.8 V and 85 C of the temperature sweep (251.48 kHz) was the same
  fault. The deck now runs to 24 us in one piece, about 30% longer for a fast part, and the
  sweep from commit fb908e7 reads 249.60 kHz there, in line with its neighbours.
- **Duty margin at ss_cold.** With 160 um2 PMOS and 70 um2 NMOS mirror devices, 30 samples gave
  a worst duty of 51.28% and a sigma of 0.51 points at ss_cold. Each mirror device now has twice
  the units (eight 10/4 PMOS, four 7/5 NMOS), and the sigma is 0.30 points at ss_cold. Scaling
  each unit instead (14/5.6 and 10/7, same area) gave 0.36 points and four times the run time.
- **Bias currents halved by the larger mirrors.** nr_bias mirrors VGP with units of the MP0 size,
  so doubling MP0 to eight units halved every follower, comparator and cascode bias current.
  The macro drew 36.8 uA in place of 52.8 uA at tt, and the duty mean moved to 50.19% at
  ss_cold through the cascode levels. Every VGP unit count in nr_bias is doubled, so the
  currents are those of the budget again (53.1 uA at tt, duty mean 50.02% at ss_cold).
- **osc window too short below 167 kHz.** Three clock periods must fit between 10 us and the end
  of the run, and at 28 us a part under about 167 kHz (the slow films at the kit's full corner
  values, 156.5 kHz untrimmed) gave no frequency. The run became 31 us, enough for 150 kHz, and
  with one measured period it is 24 us, still enough for 150 kHz.

- **Ramp stepped by 37 mV at each trough.** With a make-before-break overlap of several ns, the
  charge switch and its twin join TRI to VMID through two switches while both conduct, so VMID
  pulls TRI toward mid-ramp by (VDD/2 - VL) t_overlap / 2 R_on. The latch now overlaps each pair
  by 0.3 to 0.6 ns (PMOS pair) and 0.13 to 0.15 ns (NMOS pair), enough to keep a path for the
  current source and short enough to keep the turnaround departure near 2 mV.
- **Clock doubled on a scratch latch.** A long overlap also let the short charge back across VL
  and fire the comparator a second time, so CLK toggled twice at one turnaround. Fixed by the
  same short overlap.
- **Ramp bent by 3.3 mV before each peak.** The 30 um2 input pair of nr_cmp_n switches on as TRI
  nears VH, and its gate charge loads the ramp over about 200 ns on each side of the peak. The
  pair is 10 um2. Its offset sigma, estimated from the pair area, is about 1.4 mV, and the
  amplitude row under mismatch still holds at every corner.
- **226 kHz at code 44.** The ramp sees about 5.6 pF, not 5 pF: the 5 pF MIM, its perimeter,
  the 0.2 pF load and the comparator inputs. The R5 units were shortened by 9.5%
  (res_high_po 4/9.32, res_generic_po 1.2/36.51), so k and the trim ratios are unchanged.
- **58 uA supply current at typical.** Raising I_ref by 10% raised every mirrored current. The
  comparator tails went from eight to six bias units, and the delay stays under 14 ns at ss_cold.

- **Trim search shared between benches through a file.** The first bench of a run to need the
  trimmed code recorded its search under build/trim_search, keyed by a digest of the deck, and
  the later benches read it, so a figure could rest on another bench's run and a stale record
  on a changed circuit. Each bench that needs the code now runs its own search, made cheap by
  the reference current's DC map: one transient at the default code, a prediction through
  R_hp, a DC sweep of I_ref over the 13 codes around it (benches/iref_map.sp, about 9 s), one
  transient at the predicted code, and a second only where the map, scaled by that transient,
  points to a neighbour. At tt on the schematic core the trim bench (2026-12-23, `signoff sim
  signoff/nonaramp.toml trim --corner tt --schematic`) ran codes 97 and 108 and kept 108 at
  250.10 kHz, two transients where the bracketing search needed three to five.
- **`make osc` failed on a fresh clone.** The models configuration simulates the extracted core
  from build/layout/nr_core.gds, which only `make layout` wrote, so every row of the README's
  main job read a missing file. Every target that simulates the macro now depends on the
  layout, and CI runs `make osc` on its clean clone before the tests.

- **Every osc run went to 24 us.** The fixed stop time that holds one period after 10 us at
  150 kHz wasted about 40% of each run at 250 kHz, and the osc deck carries the 186 mismatch
  runs of both carrier modes and two runs of every trim search. Two XSPICE flip-flops on CLK
  now take the first and second rise after 10 us, and `stop when` ends the run on the second.
  The run is not resumed, so no edge moves: at the three corners in both modes the frequency
  and duty read as in the full run to the printed digits, peak-to-peak within 0.006% and
  supply current within 0.03% (`signoff sim signoff/nonaramp.toml osc --samples 0 --at
  fsel=0,1`, 2026-12-23). A run at tt took 31 s in place of 53 s.

- **Clock edges moved by the time step at ff_hot after the class-AB follower.** In the CI run
  of the first fast-carrier build (core extracted, other blocks schematic) the wake bench read
  0.47% at ff_hot against 0.03% before, and the model missed the transistors by 0.63%. The
  single periods there scattered from 3983.6 to 4002.6 ns: the new VMID follower answers each
  turnaround with a spike of up to 60 mV lasting tens of ns, and at a 20 ns maximum step the
  solver placed the comparator edges unevenly around it. A rerun of the same deck at 10 ns
  and at 2 ns gave regular periods of 4002.40 and 4002.43 ns, and at 10 ns it ran faster than
  at 20 ns, with fewer rejected steps. The edge benches (osc, wake, por, fsel_change and the
  jitter check) now take a 10 ns maximum step.

## Drawn core

- **Generator calls failed at the first device.** A script procedure named `snap` replaced
  Magic's own command of that name, which the kit's device generators call. It is named `grid`.
- **Guard-ring corners.** Contacts on all four sides of the kit's guard ring gave 64 mcon.2
  errors and met1.1 slivers at the corners. The side contacts stop 0.4 um short of each corner
  and a closed metal 1 ring is painted on the centre line.
- **Well spacing.** The two PMOS rings' wells were 1.07 um apart against 1.27 um (nwell.2a). One
  n-well bridge joins them.
- **MIM spacing.** The TRI via drop sat within 1.34 um of the capacitor (capm.11), and KLayout
  flagged the VSS via landing under the bottom plate (capm.2b_a) where Magic passed it. The
  capacitor moved 0.6 um east and the landing's metal 3 is merged into the bottom plates.
- **Metal rules.** Ring corner metal 1 too close to the VSS rail (met1.2), a notch where an L of
  metal 3 ended on its centre line (met3.1), and a via stack's metal 3 pad under minimum area
  (met3.6). Rails are 1.0 um wide, wires extend by half a width at bends, and the stack adds a
  0.5 um pad.
- **Stale GDS after a script error.** Magic exits 0 when its script stops, so make kept an old
  GDS. The layout target deletes the GDS first and checks that a new one was written.
- **TRI's 210 fF of metal 4 over metal 3 read as an extraction artefact.** The extracted core
  carries about 210 fF from TRI to VSS inside the capacitor array, which an earlier note called
  an artefact that the top plate shields in silicon. It is real: it is the top-plate wiring on
  metal 4 running over the bottom plates on metal 3, in parallel with C_ramp and about 4% of
  it. It lowers the frequency at a given code by about 4%, which the trim absorbs, and it is
  in every extracted figure, the turnaround among them.

- **Latch-up rule with a switch in every unit.** The source switches moved p-diffusion more
  than 15 um from an n-tap in the PMOS block (LU.3, 52 errors). An n-tap line runs across the
  middle of the block.
- **Tied-on NMOS switch gates left floating.** The first script drew the VDD gates of the NMOS
  source switches to the FSEL metal 1 line, and LVS found eight floating gates. The metal 1
  line is named for each array.
- **Bias currents rose with the source switches.** MP0's switch drop moves VGP and every bias
  mirrored from it. With 4/0.5 switches the schematic drew 0.59 uA more at tt, and the 4/0.25
  switch leaves 0.31 uA (extracted). LVT switches would leak 67 to 99 nA at ff_hot, so the
  switches are pfet_01v8, leaking 8 pA a unit there.
- **Planted layout fault too weak for the larger core.** The old long-way route of XP gave
  31 fF and 2.98 mV at tt, inside the 3 mV row. The fault's runs under the plates were widened
  and its return moved higher: 42.8 fF and 3.78 mV at tt, with DRC and LVS still clean.
- **Fast-mode benches read the slow mode.** The command benches wrote the corner's carrier
  ahead of the deck, where the fixture's default `.param fsel=0` came later and won, since the
  last definition holds in ngspice. A fast glitch run read 1.7094 mV on 4.0 us periods. The run
  parameters now follow the deck's defaults.

## Model and jitter

- **DC sweeps of the ramp generator needed gmin stepping at every point.** A sweep of TRI with
  the loop open at the latch took about a second a point, so 550 points took minutes. The
  model's ramp run sweeps TRI up and down in a slow transient in each switch state instead:
  half the sum of the two currents at a voltage is the ramp current and half their difference
  over the slope is the capacitance (5.73 pF at tt with the extracted core).
- **Comparator noise integrated over the first stage alone.** The first stage, whose clamp
  resistor keeps it linear, has a 45 MHz bandwidth, and its input noise read 250 uV rms at tt.
  The comparator's two stages sit balanced and linear with TRI at the threshold, and their
  output gives 180 uV over the 18 MHz that the pair of stages passes. The model takes the
  second stage's output.
- **Phase windows summed as amplitudes.** The first estimate added the charge and discharge
  phases' current jitter as if fully correlated at every frequency, 3.5 ns at tt. White noise in
  two disjoint windows does not add that way even when one source feeds both. The model now
  treats the ramp current noise as one source seen through the two phase windows, which holds
  for the shared reference and reads high for the devices of one phase: 2.55 ns at tt.
- **Window terms on the .noise grid.** The weights swing with a period of 1/T in frequency, far
  finer than 20 points a decade above 100 kHz, so they aliased. The densities are interpolated
  onto a grid of 1/(32 T) steps before the weights are applied.
- **First jitter estimate over the limit.** With the reference OTA of the third revision the
  model gives 2.89, 2.75 and 2.67 ns at tt, ss_cold and ff_hot (`signoff sim` of the model
  bench on the working tree of 2026-12-23, core extracted, rest schematic). The ramp current
  term is 2.5 ns: the OTA's two tail devices, one at each source of the degenerated input pair,
  make about two thirds of the ramp current noise from 10 to 100 kHz, and the loop passes it
  up to its 1 MHz bandwidth.
- **OTA tails made the current noise.** The tails moved to the midpoint of the source resistors,
  one pair whose noise is common mode, and the Miller capacitor grew to 12.8 pF with the pair's
  gain, so the crossover stays near 300 kHz. On its own the smaller tail left the first stage
  too slow at wake-up (VGP settled at 19.9 us in one attempt), so two small auxiliary pairs
  with a 1:20 width ratio take their tail current once the inputs are 0.15 V apart. A resistor
  and capacitor filter on the output stage's bias gate was tried and dropped: its resistor's
  own noise replaced what it removed. The jitter estimate is now about 1.5 ns at every corner,
  and the core's NMOS mirror units set most of what remains.
- **READY on chatter after power-up.** With PD tied low and a 1 us supply ramp, VGP falls from
  VDD over about 5 us, every bias follows it, and VH climbed through VL while TRI sat between
  them. The comparators chattered for 0.5 us, READY counted the chatter and rose 4 us before
  the carrier settled. A detector that held the latch until VH passed about half of VDD
  (`nr_start`) put READY 8 us after settling at tt and ff_hot, but at ss_cold the transient
  stopped with a time step too small just after the latch was released, and the detector's
  input, VH, floated in power-down and broke the operating point at ss. It was removed.
  The fix leaves the oscillator alone and holds the count instead. `nr_valid` compares VH
  with the ladder's mid tap VM_R, which is valid as soon as PD is low, and keeps `nr_ctrl` in
  reset together with `nr_por` until VH is 36 to 61 mV above it. The chatter is over by then,
  because it needs VH near VL, and the periods that READY counts are at least half the settled
  one. In the `por` bench of the CI run of commit fb908e7 (core extracted, other blocks
  schematic) READY rises 11.99 to 12.03 us after the carrier settles at the three corners.
- **Power-down operating point at ss.** With `nr_por` added, the op in power-down failed at ss
  in some runs: the PNP bases of the reset cell were left floating. The bases go to VDD in
  power-down.
- **nr_valid's tail in a model bin that fails ngspice's own check.** MT (pfet_01v8, W 0.42,
  L 20) sits where the bin's Pclm is about zero, and at ss it reads -0.00102 at every
  temperature. signoff's start-up file turns the check off, so every run passed, but the cell
  deck run by hand with the check on stopped at ss. MT is now two W 0.42, L 10 units in
  series, the same W/L in the same bin, and benches/valid_cell.sp runs with the check on at
  ss, 1.62 V, -40 C, at tt and at ff, 1.98 V, 85 C (2026-12-23). The release threshold moved
  by under 0.02 mV at every corner.
- **Hand runs away from signoff's start-up file.** A deck run by hand with the corner's header
  but without signoff's start-up file reads differently, because that file sets
  `ngbehavior=hsa`: nr_valid's release at ss read 35.56 mV in place of 36.49 mV, and the reset
  cell's rising trip on a 1 us ramp 1.737 V in place of 1.448 V. A hand run copies the start-up
  file, less `ng_nomodcheck` where the model check is wanted.
- **The osc deck could resume for ever.** When a transient stopped short of 24 us, the loop that
  resumes it each microsecond never ended. It gave up after twelve passes, and the measures
  then failed. The loop has since gone with the pauses (osc read a resumed run, above).
- **A random source that did not move.** In the jitter check a trrandom current with a 50 ns
  step held one value for the whole run when the transient's maximum step was 20 ns, and the
  clock showed no jitter. A 40 ns step, a whole number of maximum steps, gives the expected
  random walk. The header's `.option seed` is the one that ngspice keeps, so the check replaces
  it for each seed rather than adding a second.
- **A planted threshold fault that the jitter row could not see.** The circuit faults moved
  from the leaf schematics into the ramp generator's SPICE, because a drawn leaf's schematic is
  no longer simulated. With the VH comparator taking its threshold ahead of the VH filter
  (`signoff sim signoff/nonaramp.toml model --corner tt --schematic`, 2026-12-23, code 108) the
  model read 1.77 ns against 1.50 ns, with the filtered and unfiltered outputs of the VH
  follower exchanged 1.81 ns, of both followers 1.90 ns, and with both comparators on the
  ladder taps 1.65 ns, all inside the 2 ns row. The filters buy margin, but the row does not
  need them. The planted fault is now the VH follower wired as if its ports read IN FO IBN OUT
  FB, which also closes its loop through the filter: 2.66 ns, with the clock still at 251 kHz.
