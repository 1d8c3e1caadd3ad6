# Nonaramp

Nonaramp is a hard macro on SKY130 1.8 V devices for a filterless class-D receiver amplifier in
a phone. It is a current-mode relaxation oscillator that makes the 250 kHz triangle carrier TRI,
whose amplitude tracks VDD, and the square clock CLK, whose frequency does not. A current
proportional to VDD charges and discharges a 5 pF cap_mim_m3_1 between VL = VDD/4 and
VH = 3VDD/4, so the peak-to-peak is VDD/2 and f = I/(2 C VDD/2) is independent of VDD.

Each charge switch has an anti-phase twin that steers the same current into VMID, a node held
at mid-ramp. The cascode mirrors therefore stay in saturation through every turnaround, and the
channel charge of the pair cancels, so the ramp shows no step where it turns.

```
VDD ─┬─ nr_ladder ─ VH_R ─ nr_fol_n ─ RC ─ VH ──────────────────┐
     │              VM_R ─┬ nr_fol_mid ─ VMID ────────────┐       │
     │                    └ nr_ota ─ VGP ─┐               │       ▼
     │              VL_R ─ nr_fol_p ─ RC ─ VL ─────┐      │   nr_cmp_n ── R ─┐
     │                                    ▼        ▼      ▼                  ├ nr_latch ─ 4 drive lines ─► nr_core
     ├─ nr_r5 (R_hp, R_gp, ganged trim) ─ NODE ◄─ nr_core ─ TRI ─► nr_cmp_p ── S ─┘        └─ CLK, CLKB
     └─ nr_bias (from VGP: VCP, VCN, comparator and follower currents)

FSEL ─┬─► nr_ladder
      └─► nr_core

PD ─┬─► every analog block, nr_por and nr_valid
    ├─► nr_por ─ PORB ─► nr_valid ◄─ VH, VM_R
    │                      └─ RESETB ─┐
    └─────────────────────────────────┴─► nr_ctrl (RTL) ─► READY ◄─ counts CLK
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the bridge |
| PD | in | Power-down, active high. Stops the ramp, holds TRI at VSS, CLK low and CLKB high |
| TRIM0 to TRIM7 | in | Frequency trim code, static, TRIM7 the MSB. The default code 97 gives about 250 kHz at typical |
| FSEL | in | Carrier select, static. Low gives the 250 kHz carrier that this document describes, and high selects the second carrier. Must be driven, never left floating. The high state is not characterised in this document |
| TRI | out | Triangle carrier, the ramp node itself. Load up to 0.2 pF and two comparator inputs |
| CLK, CLKB | out | Clock and its complement, rail to rail, 50 fF and one inverter each. CLK is high while TRI rises |
| READY | out | Carrier valid after wake-up, from `nr_ctrl`. Rises on the fourth CLK rise after PD falls and the power-on reset ends, falls at once when PD rises |

READY is cleared by PD and by RESETB, because a user may tie PD low. RESETB is held low by the
power-on reset `nr_por` until VDD is inside its range, and by the threshold watch `nr_valid`
until VH is above the ladder's mid tap, so that READY never counts the fast clock that runs
while the thresholds come up.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the electrical characteristics over
the three corners, how to trim, the untrimmed spread, power-down, area and what is not met.

## Results

Every figure in this table comes from `signoff run` in the CI run of commit fb908e7 on
2026-12-23 (`.ci/run` on a clean clone, 13 min 1 s), at the corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). In
`signoff/nonaramp.toml` the core `nr_core` is simulated from its extracted layout (capacitance
only) and every other block from its schematic, a mix that signoff prints as 'on the
schematic'; the Source column says which. Duty and amplitude include 30 fixed-seed mismatch
samples at each corner. Rows marked (own) are the project's own, beside the specification's.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Oscillates untrimmed at typical | 225 to 275 kHz | 251.24 kHz | tt | core extracted, rest schematic | met |
| Oscillates inside the trim range | 150 to 400 kHz | 210.79 to 314.24 kHz | ss_cold, ff_hot | core extracted, rest schematic | met |
| Frequency after trim, held over supply and temperature | 242.5 to 257.5 kHz | 249.36 to 250.58 kHz | all three | core extracted, rest schematic | met |
| Largest trim step, 256 codes | at most 1% | 0.743% | ss_cold | schematic | met |
| Duty cycle under mismatch | 48.5 to 51.5% | 49.403 to 50.476% | ss_cold | core extracted, rest schematic | met |
| Peak-to-peak over VDD under mismatch | 0.48 to 0.52 | 0.50139 to 0.50812 | ss_cold, ff_hot | core extracted, rest schematic | met |
| Departure at turnaround, trimmed code | at most 3 mV | 2.1888 mV | ff_hot | extracted core in the whole macro | met |
| Period jitter from .noise | at most 2 ns rms | 1.4701 to 1.5085 ns | ff_hot | model from block runs | met (estimate) |
| Wake-up, periods from 10 us on | within 2% | 0.0306% | ss_cold | core extracted, rest schematic | met |
| Supply current at typical | at most 60 uA | 55.299 uA | tt | core extracted, rest schematic | met |
| Model frequency against transistors | within 1% | 0.0379 to 0.2561% | ff_hot | model against whole macro | met |
| Phase margin, reference loop (codes 0, 255, trimmed) | at least 60 deg | 70.19 deg | ff_hot | core extracted, rest schematic | met |
| Phase margin, VH, VL and VMID followers | at least 60 deg | 87.34, 96.45 and 70.20 deg | ss_cold, ss_cold, tt | schematic | met |
| RTL bench of `nr_ctrl` | no failure | 0 of 186 checks | no corner | RTL | met |
| Icarus reset test | no unknown output | 0 | no corner | RTL | met |
| Flow violations (route DRC, antenna, Magic DRC, LVS) | none | 0 | slow and fast Liberty | flow | met |
| Worst setup or hold slack, 5% derate | at least 0 ns | 0.6423 (slow), 0.1928 (fast) ns | | flow | met |
| Power-down current (stretch) | at most 100 nA | 7.631 nA | tt | core extracted, rest schematic | met |
| Frequency move over the supply range (stretch) | at most 1% | 0.364% | ss_cold | core extracted, rest schematic | met |
| Duty, mean ± 3 sigma of 30 samples (own, stretch) | 48.8 to 51.2% | 49.241 to 50.859% | ss_cold | core extracted, rest schematic | met |
| Peak-to-peak, mean ± 3 sigma of 30 samples (own, stretch) | 0.48 to 0.52 | 0.49981 to 0.50916 | ss_cold, ff_hot | core extracted, rest schematic | met |
| Trim search reach, films crossed at three sigma (own) | 242.5 to 257.5 kHz | 250.26 to 250.82 kHz | all three | core extracted, rest schematic | met |
| Frequency after trim, films crossed at three sigma (own) | 242.5 to 257.5 kHz | 247.76 kHz | ss_cold | core extracted, rest schematic | met |
| READY at least 10 us after PD falls (own) | at least 10 us | 20.796 us | ff_hot | core extracted, rest schematic, RTL | met |
| Carrier at the reset's rising trip, slow supply ramps (own) | within 2% | 0.3629% | tt | core extracted, rest schematic | met |
| READY no earlier than the carrier settles, 1 us ramp with PD low (own) | at least 0 us | 11.992 us | tt (ff_hot 12.007, ss_cold 12.027) | core extracted, rest schematic, RTL | met |

The jitter figure is an estimate from .noise at the operating point: ngspice has no periodic
noise analysis, and the kit's poly resistors make thermal noise only, no flicker noise. The
estimate is 1.19 ns from the ramp current, 0.78 ns from the comparators and 0.42 ns from the
thresholds at tt. Both configurations ended SIGNOFF PASS in that run. `signoff/pending` now
lists the seven blocks that are not drawn yet.

The drawn core passes DRC with no error in Magic and in KLayout, matches its schematic in LVS,
and is extracted with capacitance only (`signoff run signoff/nr_core.toml`, SIGNOFF PASS in
the same run). The two planted faults of the circuit and the layout are caught: a ladder tap
one unit high (`fault_circuit`, caught by the untrimmed frequency at typical) and the
switch common node routed the long way round the capacitor (`fault_layout`, caught by the
turnaround in both configurations).

**Area.** The drawn core `nr_core` is 7,256 um2 (CELL.area_um2 of `signoff/nr_core.toml`). The
whole macro is not drawn. As an estimate only, from the device areas of the other blocks'
schematics (53,129 um2 with `nr_por` and `nr_valid`, `python3 -m nonaramp.area 7256`) with an
allowance of twice that area for spacing, wells and routing, plus the drawn core, it is about
113,500 um2 (0.11 mm2). `nr_ctrl` is four flip-flops in a 60 by 60 um block from the flow.

![Layout of nr_core](doc/nr_core_layout.png)

The drawn core (`make layout_png`, from the GDS that `make layout` builds): the PMOS mirror
array at the top, the NMOS mirrors below it, the switch pairs beside the MIM capacitor's top
plate and the capacitor's four units.

**Untrimmed spread and trim.** In the same CI run, with the core extracted and the rest from
their schematics, the untrimmed frequency at its corner spreads from
210.79 kHz (ss_cold) to 314.24 kHz (ff_hot); the trim search at 27 C and 1.8 V picks codes
98 at tt, 61 at ss_cold and 157 at ff_hot. Over the crossing runs (`make crossings`,
doc/crossings.md, run from commit fb908e7 on 2026-12-23, core extracted) it spreads from
193.14 kHz (ff devices, 1.98 V, 85 C, res and cap high) to 343.47 kHz (ss devices, 1.62 V,
-40 C, res and cap low), and with the films at the kit's full corner values the search finds
codes 11 to 223 and the trimmed part reads 243.71 to 248.30 kHz. Every locked row is met at
every crossing, the reference loop's margin is 65.28 degrees at worst (ff, 1.98 V, -40 C), and
supply current, a typical-only row, reads up to 69.09 uA at that same crossing.

![Ramp at its turnarounds](doc/turnaround_tt.png)

The ramp at typical and the trimmed code, with the extracted core and the other blocks from
their schematics (`make plots`, which runs `signoff sim` on the glitch bench at tt; the plot
was made from commit fb908e7 and reads 1.66 mV, as CI does at tt). Each
turnaround is a clean corner, with the charge switch and its twin overlapping by 0.13 to
0.57 ns (the latch bench, `signoff sim signoff/nonaramp.toml latch` at the three corners,
schematic; no row uses that bench, so CI does not run it, and the comparator delay bench
likewise runs only in the crossing runs).

The planted faults are all caught: `fault_circuit_model` (the VH filter capacitor on the
follower side of its resistor) fails the jitter row, and `fault_logic` (the READY chain one
stage short) fails the RTL bench.

## Running it

The project needs the `signoff` command, which is the project's sign-off: only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the open list in
`signoff/pending`. It also needs ngspice, xschem, Magic, Netgen, KLayout (with its Python
module), Icarus Verilog (with ngspice's d_cosim support for Icarus), Yosys, the stock OpenROAD
flow under FLOW_HOME and the sky130A kit under PDK_ROOT, and Python with numpy, pytest and
matplotlib (`pip install -r requirements.txt`).

| Command | What it does |
|---|---|
| `make osc` | Netlists the schematics and runs the whole macro at typical, printing frequency, duty, amplitude and supply current |
| `make layout` | Draws `nr_core` with the Magic script `layout/nr_core.tcl` into `build/layout/nr_core.gds` |
| `make layout_png` | Writes `doc/nr_core_layout.png` from that GDS with KLayout's Python module |
| `make plots` | Writes `doc/turnaround_tt.png` from a glitch run at typical |
| `make wake_plot` | Writes `doc/wake_ready.png` from a wake run at typical, READY through d_cosim |
| `make sweep_plots` | Trimmed frequency against temperature at each process and frequency against code, `doc/freq_temp.png` and `doc/freq_code.png` (about 10 minutes) |
| `make spectrum_plot` | The model's carrier spectrum at typical, `doc/spectrum_tt.png` |
| `make jitter_check` | Outside CI: the ramp current noise injected on TRI as a seeded random current in a whole-macro transient, against the model's figure for the same noise |
| `make crossings` | The crossing runs outside CI (about half an hour on 8 cores), written to `doc/crossings.md` |
| `make test` | Netlists and draws everything from source, runs the Python tests, then `signoff run` on every configuration in `signoff/`, side by side |

`.ci/run` installs what it needs, runs `make test` and prints how long the whole run took.
The benches that need the trimmed code share one trim search for each circuit and process,
recorded under `build/trim_search`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one xschem schematic each, netlisted by `make` into `build/sch/` |
| `spice/` | The top level `nonaramp` and the ramp generator `nr_ramp` below it, hand-written subcircuits |
| `rtl/` | `nr_ctrl`, the READY logic in SystemVerilog |
| `flow/` | The script, configuration and constraints that take `nr_ctrl` through the stock OpenROAD flow |
| `layout/` | The Magic script that draws `nr_core`, and the script that plots its GDS |
| `benches/` | ngspice decks, one a bench |
| `nonaramp/` | Python: the oscillator model and its bench, waveform measurements, the trim search, the runs at the trimmed code, the crossed films, the core bench, the reset and logic benches, the flow bench, the crossing runs, the datasheet sweeps and the area estimate |
| `signoff/` | The sign-off configurations (`nonaramp` of kind models, `nr_core` of kind analog), the locked limits and the open items |
| `doc/` | Design review table, design failures, crossing runs, plots |
| `tests/` | Tests of the model, measurement, search and report code, the RTL benches in `tests/logic/`, and the planted faults in `tests/faults/` |
