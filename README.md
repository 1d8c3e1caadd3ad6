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
| TRIM0 to TRIM6 | in | Frequency trim code, static, TRIM6 the MSB. The default code 44 gives about 250 kHz at typical |
| TRI | out | Triangle carrier, the ramp node itself. Load up to 0.2 pF and two comparator inputs |
| CLK, CLKB | out | Clock and its complement, rail to rail, 50 fF and one inverter each. CLK is high while TRI rises |

READY is not built yet (see the open items below).

## Results

RESULTS_TABLE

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
