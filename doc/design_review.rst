Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each found fault is listed below with its failing case, its severity, the fix taken into
the plan, and the run that covers it with that run's present result. Every result is from the schematic
in ``signoff run signoff/nonaramp.toml`` of this revision, run on 2026-12-22, unless marked
otherwise. Crossing runs, the model and the extracted core come later and are listed as not
yet run.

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
     - Ganged trim: every bit inserts units into both legs in the ratio k = 1.79, so k holds at
       every code.
     - ``trim`` at the three corners: frequency after trim 247.4 to 251.6 kHz over the three corners and both supply ends, met. The crossing runs (tt and res-low, cap-low
       at -40 C, res-high, cap-high at 85 C) are not yet run.
   * - DR2
     - Bypass switches of 0.5% of R_hp gave a 1.55% step at the 63 to 64 carry and 0.5% of
       frequency drift.
     - serious
     - Each bypass switch below 0.05 LSB of its leg at the worst corner, the PD cut switch
       below 0.1 LSB, R_hp from one unit.
     - ``trimstep`` over all 128 codes: frequency after trim 247.4 to 251.6 kHz over the three corners and both supply ends, metSTEP.
   * - DR3
     - Ladder and follower noise reached the comparators unfiltered, 1.4 ns of jitter on its
       own.
     - serious
     - A 200 kOhm, 2 pF low-pass after each threshold follower.
     - The ``model`` jitter row is not yet run (the model is not built). Kickback recovery
       within the half-period is shown by ``follower`` (an assumed 10 fC of kickback moves VH and VL by 1.9 to 4.6 mV and leaves at most 0.40 mV after 2 us).
   * - DR4
     - Mirrors at 0.15 V overdrive left MPC and MNC out of saturation near each turnaround at
       1.62 V and 85 C.
     - serious
     - Mirrors at about 0.10 V overdrive with low-voltage cascodes, a stack of about 0.26 V.
     - ``osc`` and ``glitch`` at ss_cold: 208 kHz untrimmed, duty and amplitude met under mismatch, turnaround departure 1.86 mV. The crossing run ff, 85 C, 1.62 V is not
       yet run.
   * - DR5
     - pfet_01v8 |Vth| of about 1.17 V at ss, -40 C left no headroom for PMOS pairs at VL or
       PMOS loads under NMOS pairs at VH.
     - serious
     - pfet_01v8_lvt for those devices, with input areas sized for its 10.9 mV um.
     - ``osc`` at ss_cold: the whole macro oscillates at 208 kHz untrimmed, duty worst 51.28% (sample 26), amplitude met. The crossing run ss, -40 C, 1.62 V with res low is not
       yet run.
   * - DR6
     - A single-stage OTA gave about 46 degrees of margin and too little gain for the supply
       budget.
     - serious
     - Two-stage Miller OTA with a series resistor in the compensation, DC loop gain above
       60 dB.
     - ``iref_loop`` at the three corners: 77.9 to 88.3 degrees, met.
   * - DR7
     - Two drive lines cannot make both switch pairs make-before-break, so one current source
       loses its path at each turnaround.
     - serious
     - Four drive lines from ``nr_latch``, each pair overlapping at its own crossing.
     - ``glitch`` on the schematic: 1.74, 1.86 and 2.05 mV at tt, ss_cold and ff_hot at the trimmed code, met on the schematic. The extracted core is not yet drawn.
   * - DR8
     - 2.4 uA into 5 pF over 0.9 V gave 267 kHz.
     - minor
     - I_ref set for 250 kHz with the capacitance the ramp really sees.
     - ``osc`` at tt (``oscillates_tt``): 254.6 kHz, met.
   * - DR9
     - The trim range missed the res-low, cap-low corner.
     - minor
     - R_hp from 0.76 to 1.45 of its default, default code 44.
     - ``trim`` prints the chosen code at each corner: 47 (tt), 15 (ss_cold) and 105 (ff_hot), inside 0 to 127.
   * - DR10
     - The core budget left out R_gp's current.
     - minor
     - Budget corrected.
     - ``osc`` supply current at tt: 52.8 uA, met.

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
       I_ref = (VDD/2)(1/R_hp - 1/R_gp) magnifies a difference between them by k/(k-1) = 2.27
       and 1/(k-1) = 1.27. With the kit's process sigmas (3.5% and 2.5%, independent), I_ref
       spreads by 8.6% sigma, against 3.5% when the films track. At 3 sigma with the
       capacitor high, the untrimmed frequency falls to about 0.66 of the target, below the
       0.76 that code 0 corrects.
     - serious
     - Open. The range must grow (an eighth trim bit, or a wider R_hp span with a finer
       LSB), which changes the pin list and goes back to review. Listed in the open items.
     - None yet: the kit's res corners move both films together, so no locked corner shows
       it. A crossed-film run needs its own corner parameters.
   * - R2-2
     - Jitter, turnaround and wake-up judged at the default code run the fast corner 30% fast
       and the slow one slow, with steeper ramps and more bias than a trimmed part has.
     - serious
     - ``glitch`` and ``wake`` run the trim search for the corner's process first and
       simulate at the code it finds. The ``model`` bench must do the same when it is built.
     - ``glitch`` and ``wake`` in CI print the code they ran at: codes 47, 15 and 105, turnaround and wake-up rows met at those codes.
   * - R2-3
     - READY can power up high with PD tied low, because only PD clears ``nr_ctrl``.
     - serious
     - ``nr_ctrl`` is not built yet. Its description carries the rule: a power-on reset
       inside ``nr_ctrl``, and the reset test must start with PD low.
     - Not yet run (``nr_ctrl`` is in the open items).
