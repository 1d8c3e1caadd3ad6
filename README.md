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
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the bridge |
| PD | in | Power-down, active high. Stops the ramp, holds TRI at VSS, CLK low and CLKB high |
| TRIM0 to TRIM7 | in | Frequency trim code, static, TRIM7 the MSB. The default code 97 gives about 250 kHz at typical |
| TRI | out | Triangle carrier, the ramp node itself. Load up to 0.2 pF and two comparator inputs |
| CLK, CLKB | out | Clock and its complement, rail to rail, 50 fF and one inverter each. CLK is high while TRI rises |

READY (carrier valid after wake-up) is not built yet. When it is, it must be cleared by a
power-on reset inside `nr_ctrl` as well as by PD, because a user may tie PD low and then the
READY flip-flops would power up in an arbitrary state.

## Results

All figures below are from the schematic, taken from `spec/table.md` of
`signoff run signoff/nonaramp.toml` on this revision (2026-12-22), at the corners tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap
low). Duty and amplitude include 30 fixed-seed mismatch samples at each corner. Nothing is
extracted yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Oscillates untrimmed at typical | 225 to 275 kHz | 254.6 kHz | tt | met |
| Oscillates inside the trim range | 150 to 400 kHz | 208.2 to 333.0 kHz | ss_cold, ff_hot | met |
| Frequency after trim, held over supply and temperature | 242.5 to 257.5 kHz | 247.4 kHz | ss_cold | met |
| Largest trim step | at most 1% | 0.729% | ff_hot | met |
| Duty cycle under mismatch | 48.5 to 51.5% | 51.28% | ss_cold sample 26 | met |
| Peak-to-peak over VDD under mismatch | 0.48 to 0.52 | 0.4919 | ff_hot sample 18 | met |
| Departure at turnaround (schematic, at the trimmed code) | at most 3 mV | 2.05 mV | ff_hot | met on the schematic; extracted row open |
| Period jitter from .noise (model) | at most 2 ns rms | | | open: model not built |
| Wake-up, periods from 10 us on | within 2% | 0.61% | ss_cold | met |
| Supply current at typical | at most 60 uA | 52.8 uA | tt | met |
| Model frequency against transistors | within 1% | | | open: model not built |
| Phase margin, reference loop | at least 60 deg | 77.9 deg | ff_hot | met |
| Phase margin, VH, VL and VMID followers | at least 60 deg | 87.3, 96.4, 70.2 deg | ss_cold, ss_cold, tt | met |
| Power-down current (stretch) | at most 100 nA | 7.4 nA | tt | met |
| Frequency move over the supply range (stretch) | at most 1% | 0.55% | tt | met |

The untrimmed frequency at 27 C and 1.8 V (trim bench, schematic) spreads from 210.5 kHz with
ss devices and high resistors and capacitors to 333.8 kHz with ff devices and low ones, -15.8%
to +33.5% around 250 kHz. The trim search picks codes 15, 47 and 105 for the three corners.
The area is not reported yet, because the core is not drawn.

![Ramp at its turnarounds](doc/turnaround_tt.png)

The ramp at typical, from the schematic (`make plots`, which runs `signoff sim` on the glitch
bench at tt and the trimmed code). Each turnaround is a clean corner, with the charge switch and
its twin overlapping by 0.13 to 0.57 ns (the latch bench, `signoff sim signoff/nonaramp.toml
latch` at the three corners, schematic; no row uses that bench, so CI does not run it).

The logic rows (READY), the model rows, the drawn and extracted core and the planted faults
are not built yet. Each stands in `signoff/pending` with its reason, and CI prints that list.

## Running it

The project needs the `signoff` command, which is the project's sign-off: only a last line of
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the open list in
`signoff/pending`. It also needs ngspice, xschem and the sky130A kit under PDK_ROOT, and Python
with numpy and pytest (`pip install -r requirements.txt`).

| Command | What it does |
|---|---|
| `make osc` | Netlists the schematics and runs the whole macro at typical, printing frequency, duty, amplitude and supply current |
| `make test` | Netlists everything from source, runs the Python tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it needs and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one xschem schematic each, netlisted by `make` into `build/sch/` |
| `spice/` | The top level `nonaramp`, a hand-written subcircuit |
| `benches/` | ngspice decks, one a bench |
| `nonaramp/` | Python: waveform measurements, the trim search and the runs at the trimmed code |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Design review table, design failures |
| `tests/` | Tests of the measurement and search code |
