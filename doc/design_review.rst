Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, and again after each revision. Each fault found is listed below with its failing case, its
severity, the fix taken into the plan, and the run that covers it with that run's present
result.

Unless a row says otherwise, a result comes from ``signoff run signoff/nonaramp.toml`` in the CI
run of commit 2596c9d on 2026-12-23, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40
C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). In that configuration
``nr_core`` is simulated from its extracted layout (capacitance only) and every other block from
its schematic. Results marked *crossing runs* come from ``make crossings`` and are listed in
full in doc/crossings.md. The model and ``nr_ctrl`` are not built yet, and rows that need them
say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and present result
   * - DR1
     - Trimming only R_hp moved k = R_gp/R_hp with the code. A res-low, cap-low part trims to
       about code 110, where k = 1.56 and the frequency reaches -4.3% at -40 C.
     - serious
     - Ganged trim: every bit inserts units into both legs in the ratio k, so k holds at every
       code (k = 2.39 since R3-4).
     - ``trim`` at the three corners: 249.11 to 251.45 kHz over both supply ends and the corner's
       temperature (tt 250.52 to 251.45, ss_cold 249.11 to 250.17, ff_hot 249.87 to 250.52 kHz),
       met. Crossing runs at the temperature
       ends with res and cap low and high: 247.61 to 250.29 kHz trimmed (tt, ss and ff
       devices), met.
   * - DR2
     - Bypass switches of 0.5% of R_hp gave a 1.55% step at the 63 to 64 carry and 0.5% of
       frequency drift.
     - serious
     - Each bypass switch below 0.05 LSB of its leg at the worst corner, the PD cut switch
       below 0.1 LSB, R_hp from one unit.
     - ``trimstep`` over all 256 codes, every carry included: largest step 0.743% (ss_cold; 0.741%
       at tt, 0.740% at ff_hot), limit 1%,
       met.
   * - DR3
     - Ladder and follower noise reached the comparators unfiltered, 1.4 ns of jitter on its
       own.
     - serious
     - A 200 kOhm, 2 pF low-pass after each threshold follower.
     - The ``model`` jitter row is not run yet (the model is not built). Kickback recovery
       within the half-period is shown by ``follower``: a 10 fC kick moves VH by at most 4.59 mV and
       VL by at most 4.08 mV (ff_hot), and 2 us later, about half a period, what is left is at most
       0.30 mV on VH and 0.40 mV on VL (ss_cold).
   * - DR4
     - Mirrors at 0.15 V overdrive left MPC and MNC out of saturation near each turnaround at
       1.62 V and 85 C.
     - serious
     - Mirrors at about 0.10 V overdrive with low-voltage cascodes, a stack of about 0.26 V.
     - ``osc`` and ``glitch`` at ss_cold: 210.55 kHz untrimmed, duty and amplitude met
       under mismatch, turnaround departure 1.7697 mV. Crossing run ff, 1.62 V, 85 C
       (ff_hot_low): every row met, trimmed 249.87 to 250.52 kHz.
   * - DR5
     - pfet_01v8 threshold magnitude of about 1.17 V at ss, -40 C left no headroom for PMOS pairs
       at VL or
       PMOS loads under NMOS pairs at VH.
     - serious
     - pfet_01v8_lvt for those devices, with input areas sized for its 10.9 mV um.
     - ``osc`` at ss_cold: the whole macro oscillates at 210.55 kHz untrimmed, duty 49.411 to
       50.594% over 30 mismatch samples, amplitude met. Crossing run ss, 1.62 V, -40 C with res and
       cap low
       (ss_passives_low): every row met, 343.1 kHz untrimmed, 249.01 to 250.29 kHz trimmed.
   * - DR6
     - A single-stage OTA gave about 46 degrees of margin and too little gain for the supply
       budget.
     - serious
     - Two-stage Miller OTA with a series resistor in the compensation, DC loop gain above
       60 dB.
     - ``iref_loop`` at the three corners, the worst of codes 0, 255 and the trimmed code:
       68.26 degrees at worst (ff_hot; 73.32 at tt, 76.56 at ss_cold), met. Crossing runs: 62.1
       degrees at worst (ff, 1.62 V, -40 C, res and
       cap low), met.
   * - DR7
     - Two drive lines cannot make both switch pairs make-before-break, so one current source
       loses its path at each turnaround.
     - serious
     - Four drive lines from ``nr_latch``, each pair overlapping at its own crossing.
     - ``glitch`` at the trimmed code, extracted core: 1.6579 mV at tt, 1.7697 mV at ss_cold,
       2.2146 mV at ff_hot, met. The ``core`` bench of
       ``signoff run signoff/nr_core.toml`` in the same CI run: 1.6579 to 2.2146 mV (ff_hot worst),
       met.
   * - DR8
     - 2.4 uA into 5 pF over 0.9 V gave 267 kHz.
     - minor
     - I_ref set for 250 kHz with the capacitance the ramp really sees.
     - ``osc`` at tt (``oscillates_tt``): 251.01 kHz, met.
   * - DR9
     - The trim range missed the res-low, cap-low corner.
     - minor
     - R_hp from 0.76 to 1.45 of its default, default code 44; since R3-1, eight bits from
       0.58 to 1.69, default code 97.
     - ``trim`` prints the code it finds at each corner: 97 at tt, 61 at ss_cold and 156 at
       ff_hot, inside 0 to 255. Crossing
       runs: codes 45 to 185 over the nine crossings, 11 to 222 with the films at the kit's
       full corner values.
   * - DR10
     - The core budget left out R_gp's current.
     - minor
     - Budget corrected.
     - ``osc`` supply current at tt: 53.115 uA, met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and present result
   * - R2-1
     - R_hp (res_high_po) and R_gp (res_generic_po) are different films. The subtraction in
       I_ref = (VDD/2)(1/R_hp - 1/R_gp) magnifies a difference between them by k/(k-1) and
       1/(k-1). With the kit's process sigmas (3.5% and 2.5%, independent), I_ref spreads by
       8.6% sigma, against 3.5% when the films track. At 3 sigma with the capacitor high, the
       untrimmed frequency falls to about 0.66 of the target, below the 0.76 that code 0
       corrected.
     - serious
     - Eight trim bits, R_hp from 0.58 to 1.69 of its default (R3-1). The first answer here,
       that no run could show the case because the kit's res corners move both films
       together, was wrong: a command bench can include an edited copy of the corner's
       resistor parameter file with the films set apart.
     - ``trim_crossed`` at the three corners, films crossed at three sigma in the direction
       that widens the corner's spread: the search reaches 249.98 kHz (tt), 250.57 kHz (ss_cold) and
       250.49 kHz (ff_hot), and the trimmed part reads 247.43 to 250.38 kHz over both supply ends
       and the corner's temperature, met (rows ``trim_crossed_reach`` and
       ``freq_trimmed_crossed``).
   * - R2-2
     - Jitter, turnaround and wake-up judged at the default code run the fast corner 30% fast
       and the slow one slow, with steeper ramps and more bias than a trimmed part has.
     - serious
     - ``glitch``, ``wake`` and ``iref_loop`` run the trim search for the corner's process
       first and simulate at the code it finds. The ``model`` bench must do the same when it
       is built.
     - ``glitch``, ``wake`` and ``iref_loop`` print the code they ran at: 97 at tt, 61 at ss_cold
       and 156 at ff_hot; the
       turnaround, wake-up and loop rows are met at those codes.
   * - R2-3
     - READY can power up high with PD tied low, because only PD clears ``nr_ctrl``.
     - serious
     - ``nr_ctrl`` is not built yet. Its description carries the rule: a power-on reset
       inside ``nr_ctrl``, and the reset test must start with PD low.
     - Not run yet (``nr_ctrl`` is in the open items).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and present result
   * - R3-1
     - With the films crossed at the kit's full corner values, the first circuit ran at
       163 kHz at code 0 (tt devices, high_po high, generic_po low, MIM high) and 306 kHz at
       code 127 (the reverse, MIM low): outside the trim range, which would have needed 0.49
       to 1.79 of the default R_hp.
     - serious
     - Eight bits covering the films crossed at three sigma (0.58 to 1.69 of the default
       R_hp); the full-corner crossing is recorded by the crossing runs.
     - ``trim_crossed`` rows at three sigma: the search reaches 249.98 kHz (tt), 250.57 kHz
       (ss_cold) and 250.49 kHz (ff_hot), and the trimmed part reads 247.43 to 250.38 kHz over both
       supply ends and the corner's temperature, met. Crossing runs at the full
       corner values (tt devices): codes 11 and 44 (slow films, MIM high and low, -40 C) and
       155 and 222 (fast films, 85 C); the search reaches 249.1 to 251.0 kHz and the trimmed
       part reads 243.31 to 249.55 kHz at its temperature and both supply ends, inside the
       limit.
   * - R3-2
     - A crossed part loses the TC cancellation: at the full-corner crossing k moves to about
       1.39 and the TC to about +640 ppm/K, -4.3% at -40 C for a part trimmed at 27 C; about
       ±1.2% at three sigma.
     - serious
     - k re-centred (R3-4), and the crossed case kept as the row ``freq_trimmed_crossed``.
     - ``trim_crossed`` at ss_cold (-40 C) and ff_hot (85 C): 247.43 to 248.40 kHz at ss_cold and
       248.33 to 248.93 kHz at ff_hot over both supply ends, met. At the
       full-corner crossing the slow films trimmed at 27 C read 243.31 kHz at -40 C and
       1.62 V (crossing runs), 0.8 kHz inside the limit.
   * - R3-3
     - Duty had 0.22 points of margin in 30 samples: the worst of 30 was 51.28% at ss_cold, so
       mean plus three sigma lay near 51.5% or beyond.
     - serious
     - Mirror devices of twice the area (eight 10/4 PMOS units for MP0, MPC and MPN, four
       7/5 NMOS units for MND and MNC), with the bias units doubled to keep every mirrored
       current.
     - Stretch rows ``duty_3sigma`` and ``amplitude_3sigma`` (30 samples, every corner):
       duty mean ± 3 sigma 49.044 to 50.998% over the three corners (means 50.04, 50.02 and 50.00%
       at tt, ss_cold and ff_hot, within 0.2 points of 50%), inside 48.8 to 51.2% (0.3 points
       inside the limit);
       amplitude 0.49702 to 0.51113, inside 0.48 to 0.52. Met.
   * - R3-4
     - k = 1.79 was set without the head resistance of the unit, which has no TC; I_ref read
       -1.4% at -40 C.
     - minor
     - k from the minimax of I_ref over -40 to 85 C at tt for the unit as drawn: 2.39 with
       the 1.41/2.56 res_high_po and 0.5/19.12 res_generic_po units.
     - ``trim`` at the three corners: 249.11 to 251.45 kHz over both supply ends and the corner's
       temperature (tt 250.52 to 251.45, ss_cold 249.11 to 250.17, ff_hot 249.87 to 250.52 kHz).
       Crossing runs ss at 85 C and ff at
       -40 C, both supply ends: 247.75 to 249.62 kHz trimmed, met.
   * - R3-5
     - The review table misquoted DR2: its covering run gave the trimmed frequency and a
       garbled status, not the largest step.
     - minor
     - DR2 quotes ``trimstep``.
     - This table (DR2).
   * - R3-6
     - The benches' 20 ns maximum step biased frequency by +1.2% (254.6 kHz against 251.7 kHz
       at 1 ns); the trimmed part then read as low as 243.0 kHz where CI reported 5 kHz to
       spare.
     - serious
     - Every bench that times edges holds single periods within 0.02% and frequency within
       0.1% of a 1 ns-step reference. They run at a tight truncation tolerance (trtol=1), which
       shortens the step at every edge, with a 20 ns maximum step in ``osc``, ``trim``,
       ``trim_crossed`` and ``wake`` and 5 ns in ``glitch``; the trim codes and figures
       above are taken at those steps.
     - ``stepcheck`` in the crossing runs, osc deck against a 1 ns run at the default
       tolerance: single periods within 0.0025%, 0.0006% and 0.0027%, frequency within
       0.0016%, 0.0005% and 0.0022% at tt, ss_cold and ff_hot, met. ``glitch`` at tt read
       1.658 mV against 1.661 mV at a 1 ns step (one run each, recorded in doc/failures.md).

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and present result
   * - R4-1
     - The larger R5 pulled the NODE pole under the reference loop's crossover: 65.7 degrees
       trimmed at ff_hot, 58.7 with R_gp's poly capacitance, and 52.4 degrees at code 255.
       ``iref_loop`` ran only at the default code.
     - serious
     - R_gp's poly capacitance as an estimated load in ``nr_r5``; narrower units (1.41 um
       res_high_po, 0.5 um res_generic_po) and the OTA input degeneration raised to about
       350 kOhm a side, which halves the crossover.
     - ``iref_loop`` at codes 0, 255 and the trimmed code at every corner, worst taken:
       68.26 degrees at worst (ff_hot; 73.32 at tt, 76.56 at ss_cold), NODE pole at least 4.45 times
       the crossover, met. Crossing run ff,
       1.62 V, 85 C (ff_hot_low): 64.6 degrees, met.
   * - R4-2
     - A core bench with only the bias, OTA, R5 and latch needs ideal sources for VM_R and
       VMID and drops the comparators and the 0.2 pF load, reading about 1.3 mV where the
       macro reads 2.7 mV.
     - serious
     - ``core`` is the ``glitch`` run with the extracted core as the only listed cell and
       every other block, comparators and the TRI load among them, from its schematic.
     - ``core`` (signoff/nr_core.toml): 1.6579 to 2.2146 mV (ff_hot worst), met. The planted
       layout fault (the switch
       common node routed the long way round the capacitor) fails both ``core``
       (``fault_layout``) and the macro's ``glitch`` (``fault_layout_macro``): caught in
       both configurations.
   * - R4-3
     - Duty sized at the tt sigma left mean + 3 sigma at 51.33% at ss_cold, 0.17 points from
       the limit.
     - moderate
     - Sized at ss_cold: twice the mirror area (R3-3).
     - ``duty_3sigma`` at ss_cold: mean ± 3 sigma 49.044 to 50.998%, met.

Review of the model, READY and its reset
----------------------------------------

The model, the READY logic, its power-on reset and the changes that they brought were reviewed
in the same way. Results in this table come from ``signoff run signoff/nonaramp.toml`` in the CI
run of commit b752d11 on 2026-12-23, with the same corners and the same mix of extracted core
and schematic blocks. The rows above keep the results of their own run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and present result
   * - R5-1
     - The first jitter estimate was 2.89 ns at tt against 2 ns. The OTA's two tail devices,
       one at each source of the degenerated input pair (R4-1), made their noise differential:
       about two thirds of the ramp current noise from 10 to 100 kHz, 4.1e-12 A/sqrt(Hz)
       white up to the loop's 1 MHz bandwidth.
     - serious
     - One tail pair at the midpoint of the source resistors, so that its noise is common
       mode, with the Miller capacitor raised to 12.8 pF and the pair's gain with it so that the
       crossover stays near 300 kHz. Two small auxiliary pairs restore the slew rate at
       wake-up.
     - ``model``: jitter estimate 1.4858, 1.4683 and 1.5115 ns at tt, ss_cold and ff_hot, met; reference loop margin 70.19 degrees at worst (ff_hot), met. ``fault_circuit_model`` (the VH filter capacitor on the wrong side of its resistor) fails ``jitter``: caught.
   * - R5-2
     - READY counted in CLK rises as the plan had it ("the third rise after PD falls") rises
       7.8 us after PD at 257.5 kHz, because the first rise comes as PD falls.
     - serious
     - READY on the fourth rise after the clear ends: at least three whole periods, 11.65 us
       at 257.5 kHz. The chain of four flip-flops fed with a constant one is its own release
       synchroniser.
     - ``logic``: failures 0 over 186 checks, reset_unknown 0; ``wake``: READY 20.795 to 23.46 us after PD falls (``ready_delay``, own), met.
       ``fault_logic`` (a chain one stage short) is caught by ``logic_bench``.
   * - R5-3
     - Supply ramp with PD tied low: the biases follow VGP, which falls from VDD over about
       5 us after power-up, and VH climbs through VL with TRI between them. The comparators
       chattered at about 18 MHz for 0.5 us, and READY counted the chatter and rose 4 us
       before the carrier settled.
     - serious
     - A detector that held the latch until VH passed about half of VDD removed the chatter
       at tt and ff_hot (READY 8 us after settling) but stopped the transient at ss_cold, and
       its floating input broke the power-down operating point at ss. It was taken out. The
       fix, ``nr_valid``, leaves the oscillator free and holds the count: it compares VH with
       the ladder's mid tap VM_R and keeps RESETB low, with the reset's PORB, until VH is 36 to
       61 mV above it. It draws 0.46 uA at tt while it holds and 0.12 uA once released.
     - ``por`` in the CI run of commit fb908e7 (1 us ramp, PD low): ``ready_after_settling``
       (own) 11.992 us at tt, 12.027 at ss_cold, 12.007 at ff_hot, met; ``ready_delay`` 20.796 us
       at worst, met.
   * - R5-4
     - A 10 ms supply ramp cannot be simulated whole in CI. On such a ramp the carrier runs
       at the reset's trip while READY counts, so a trip too low would let READY rise on a
       carrier that is off frequency.
     - moderate
     - ``nr_por`` trips on a bandgap-style comparison near 1.46 V with 50 to 210 mV of
       hysteresis. ``por`` runs the cell alone on a 10 ms ramp for its trip and then the whole
       macro at a steady supply at that trip.
     - ``por``: rising trip 1.463 to 1.469 V on the 10 ms ramp, carrier period at the trip within 0.3629% of the settled one (``ready_at_trip``, own), met.
   * - R5-5
     - With ``nr_por`` in the macro, the power-down operating point at ss (27 C and -40 C)
       failed to converge in some runs: the PNP bases of ``nr_por`` floated in power-down.
     - moderate
     - The PNP bases go to VDD in power-down.
     - Every whole-macro bench at ss_cold runs; ``pd_current`` 7.607 nA at tt, met.
   * - R5-6
     - The wake check passed a clock that had not started: with no edge from 15 to 22.8 us,
       no period began in the judged window.
     - moderate
     - The wait from 10 us after wake-up to the first edge counts as a period.
     - Test ``test_settle_error_of_a_clock_that_starts_late``; ``wake``: 0.0306% at worst (ss_cold), met.
   * - R5-7
     - The osc deck paused its run each microsecond from 14 us on and resumed it. At ff, code
       157, 1.8 V and 27 C the resumed run read 251.49 kHz against 250.29 kHz for the same deck
       run in one piece and for a 2 ns step, so the trim search measured one code more than it
       needed.
     - serious
     - The deck runs to 24 us in one piece, about 30% longer for a fast part.
     - ``trim`` in the CI run of commit fb908e7: ff_hot code 157 measured at 250.29 kHz, the
       search brackets with codes 156 and 157; CI on a clean clone 13 min 1 s.

Review of the signed-off macro and of the third revision
--------------------------------------------------------

The signed-off macro was read as netlists, schematics, layout and plots, and the third
revision of the plan (second carrier, drawing of every block) was read against it. Results in
this table come from ``signoff run`` on both configurations in the CI run of commit @CI_COMMIT@
on 2026-12-23 (``.ci/run`` on a clean clone), with ``nr_core`` extracted and every other block
from its schematic, unless a row names another run. Fast-mode figures are taken with FSEL high at
the code that the search finds with FSEL low.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering run and present result
   * - R6-1
     - ``make osc``, the main job, failed on a fresh clone: the models configuration simulates
       the extracted core from build/layout/nr_core.gds, which only ``make layout`` wrote.
     - serious
     - Every target that simulates the macro depends on the layout, and CI runs ``make osc``
       on its clean clone before the tests.
     - ``make osc`` in ``.ci/run``: @MAKE_OSC@, met.
   * - R6-2
     - The schematics were label grids with no wire, and the core's units were separate
       symbols, so the topology could not be read in xschem.
     - serious
     - nr_core, nr_ladder, nr_fol_mid, nr_por and nr_valid are drawn again as circuits with
       wires, unit arrays as instance arrays (MPC[7:0] and the like) and the size reasons beside
       each device. The other schematics follow when their blocks are drawn.
     - Reading. Each redrawn netlist was compared device by device with the one before (the
       circuits that did not change matched exactly); LVS of the core matches its layout.
   * - R6-3
     - nr_por.sch and nr_valid.sch were written by a script that was not in the repository.
     - moderate
     - Both are drawn again as circuits (R6-2) and are sources. MT of nr_valid changed as
       R6-5 says, and nothing else.
     - Reading; ``por`` @POR@.
   * - R6-4
     - The 210 fF from metal 4 to metal 3 on TRI was called an extraction artefact.
     - minor
     - The design failure note now says that it is the top-plate wiring over the bottom
       plates, in parallel with C_ramp, and in every extracted figure.
     - Reading.
   * - R6-5
     - nr_valid's MT (pfet_01v8, W 0.42, L 20) fell in a bin whose Pclm is negative at ss,
       which stops ngspice unless its model check is off.
     - minor
     - MT is two W 0.42, L 10 units in series, in a bin that passes the check.
     - benches/valid_cell.sp run with the check on at ss, 1.62 V, -40 C, at tt and at ff,
       1.98 V, 85 C: runs through; release 36.50, 48.73 and 60.86 mV above VM_R.
   * - R6-6
     - The trim search was shared between benches through build/trim_search.
     - moderate
     - Each bench that needs the code runs its own search: the DC map of the charge current,
       the capacitance at TRI and the threshold swing predict a code, one transient there, and a
       second only where the map points to a neighbour. Nothing under build/ is read by a bench
       that another bench wrote.
     - ``trim`` at the three corners in both modes: @TRIM_RUNS@.
   * - R7-1
     - With MPF and MNF equal to MPC and MNC the comparator delays leave the 500 kHz clock
       about 1.2% low, and the fast budget did not close.
     - serious
     - FSEL moves VH and VL inward by s (tdH + tdL)/2 through a switched ladder tap:
       5.29 mV at tt (0.294% of VDD), from tdH + tdL = 23.3 ns and s = 0.454 mV/ns of the model
       bench at tt. The fast-mode ratio trim was not needed.
     - ``freq_trimmed_fast``: @FREQ_FAST@; ``amplitude_fast``: @AMP_FAST@.
   * - R7-2
     - The VMID follower's class-A sink of 1.5 I_ref could not take the fast mode's 2 I_ref.
     - serious
     - Class-AB output, idle 0.61 uA in the output and 3.0 uA in the cell (5.7 uA before),
       holding well past 2 I_ref at every corner.
     - ``pm_mid_fast``: @PM_MID_FAST@; ``turnaround_fast``: @TURN_FAST@.
   * - R7-3
     - A tied-on source switch only in MPC and MNC would have moved the slow mode's duty.
     - serious
     - Every unit of MP0, MPC, MPN, MPF, MND, MNC and MNF carries the same source switch
       (pfet 4/0.25, nfet 2/0.5, at most 0.65 mV of drop at any corner), tied on except in MPF
       and MNF.
     - ``duty``: @DUTY@; ``duty_fast``: @DUTY_FAST@; ``duty_3sigma`` and
       ``duty_3sigma_fast``: @DUTY3@.
   * - R7-4
     - The fast rows would have trimmed the fast mode if the search ran with FSEL high.
     - serious
     - The search always runs with FSEL low; the run parameters come after the deck's
       defaults, so the search's FSEL low and the measuring runs' FSEL high both hold, and every
       fast figure prints the code beside it.
     - Every fast row prints ``code`` and ``fsel``; ``trim`` finds the same code in both modes
       at each corner (@CODES@).
   * - R7-5
     - Drawing the leaves would disarm the planted circuit faults in their schematics.
     - serious
     - ``fault_circuit`` (the VL follower on the mid tap) and ``fault_circuit_model`` (the VH
       follower wired with its outputs exchanged) are patches of the ramp generator's SPICE.
       The first example of the plan, the VH comparator ahead of the filter, moved the jitter
       estimate from 1.50 to 1.77 ns only (design failures).
     - Both caught: @FAULTS@.
   * - R7-6
     - No pin table or block diagram named FSEL; the README called ``signoff/pending`` empty.
     - serious
     - Both now name FSEL, driven and static; the sentence names the seven undrawn blocks.
     - Pin tables, diagrams and sentence read after the change; no run.
