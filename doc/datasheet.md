# Nonaramp datasheet

Nonaramp is a hard macro on SKY130 1.8 V devices that makes the 250 kHz triangle carrier TRI
and the square clock CLK for the modulator of a filterless class-D receiver amplifier. It is a
current-mode relaxation oscillator. A current proportional to VDD charges and discharges a 5 pF
MIM capacitor between VL = VDD/4 and VH = 3VDD/4, so the carrier's peak-to-peak is VDD/2 and
tracks the supply while the frequency does not.

Each charge switch has an anti-phase twin that steers the same current into VMID, a node held at
mid-ramp. The cascode mirrors stay in saturation through every turnaround and the channel charge
of the pair cancels, so the ramp turns without a step. An eight-bit trim code sets the
frequency once per part at 27 C and 1.8 V and is then held. A small logic block raises READY
once the carrier has settled after power-down or power-up.

## Block diagram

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

PD ──┬──────────────────────────────► every analog block above, nr_por and nr_valid
     ├─► nr_por ─── PORB ───► nr_valid ◄── VH, VM_R
     │                          └── RESETB ───┐
     └────────────────────────────────────────┴─► nr_ctrl ──► READY
CLK (nr_latch) ───────────────────► nr_ctrl
```

The analog blocks are xschem leaf cells under a hand-written SPICE top level. `nr_core` (the
mirrors, switch pairs and ramp capacitor) is drawn in Magic and simulated from its extracted
layout. `nr_ctrl` is SystemVerilog through the stock OpenROAD flow on sky130hd, and `nr_por` and
`nr_valid` are transistor cells.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the bridge |
| PD | in | Power-down, active high. Stops the ramp and holds every output at a defined level |
| TRIM0 to TRIM7 | in | Frequency trim code, static, TRIM7 the MSB. The default code 97 gives about 250 kHz at typical |
| FSEL | in | Carrier select, static. Low gives the 250 kHz carrier that this document describes, and high selects the second carrier. Must be driven, never left floating. The high state is not characterised in this document |
| TRI | out | Triangle carrier, the ramp node itself. Load up to 0.2 pF and two comparator inputs |
| CLK, CLKB | out | Clock and its complement, rail to rail, 50 fF and one inverter each. CLK is high while TRI rises |
| READY | out | Carrier valid after wake-up, cleared at once by PD or by the power-on reset |

Two internal signals cross between blocks that a user may need to know about:

| Signal | From | To | Description |
|---|---|---|---|
| PORB | `nr_por` | `nr_valid` | Power-on reset, active low. Held low while VDD is below its release level and in power-down |
| RESETB | `nr_valid` | `nr_ctrl` | Reset of the READY count, active low. PORB, held low until VH is above VM_R |

READY is cleared by RESETB as well as by PD because a user may tie PD low, and the READY
flip-flops would then power up in an arbitrary state.

After a fast supply ramp the biases follow VGP, which settles over about 5 us, and VH climbs
through VL while TRI sits between them. The comparators then run at about 18 MHz for half a
microsecond. `nr_valid` compares VH after its filter with VM_R, the ladder's mid tap, which is
valid as soon as PD is low, and holds RESETB low until VH is 36 to 61 mV above it. The
oscillator runs free throughout and only the count waits.

## Operation

Once PD falls, CLK rises at once because the latch starts in its charge state. The first charge
phase starts from VSS and so lasts longer than the settled ones. `nr_ctrl` counts CLK rises from
the end of its clear (PD low and RESETB high) and asserts READY on the fourth, which is at least
three periods later (11.65 us at 257.5 kHz, the fastest trimmed clock). The carrier's
specification allows 2% of period error from 10 us after wake-up.

![Ramp at its turnarounds](turnaround_tt.png)

The ramp at typical and the trimmed code, with the extracted core and the other blocks from
their schematics (`make plots`, from commit fb908e7). Each turnaround is a clean corner.

## Trim

The code is found at 27 C and 1.8 V and then held over supply and temperature. R_hp in the
reference leg grows by one unit per code, with R_hp(code)/R_hp(97) = (134 + code)/231, and the
frequency moves as 1/R_hp. The search runs as follows:

- Measure the clock at code 97.
- Predict the code that brings the clock to 250.5 kHz (0.2% above centre, so that both
  temperature ends sit near 250 kHz) and measure there. Repeat until the prediction lands on a
  code already measured.
- Step to the neighbouring code until two adjacent codes bracket 250.5 kHz, and keep the
  nearer one.

In simulation the search took two or three measurements at each corner. It stops with an error
after eight.

| Corner | Untrimmed at 27 C, 1.8 V (kHz) | Code | Trimmed at 27 C, 1.8 V (kHz) |
|---|---|---|---|
| tt | 251.24 | 98 | 250.16 |
| ss (res and cap high) | 211.54 | 61 | 250.27 |
| ff (res and cap low) | 314.77 | 157 | 250.29 |
| films crossed at three sigma, slow, tt | 198.59 | 49 | 250.26 |
| films crossed at three sigma, slow, ss | 190.41 | 41 | 250.82 |
| films crossed at three sigma, fast, ff | 332.50 | 173 | 250.72 |

Every row comes from the `trim` and `trim_crossed` benches of the CI run of commit fb908e7.
With the films crossed at the kit's full corner values the search found codes 11, 45, 154 and
223 (crossings).

![Frequency against trim code](freq_code.png)

The clock at nine codes at tt (`make sweep_plots`, from commit fb908e7). The curve is the
reference current of the `trimstep` DC sweep at every code, scaled to the clock at code 97, and
the clock departs from it by at most 0.40%. Code 0 gives 431.15 kHz and code 255 gives
149.72 kHz.

## Electrical characteristics

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot
(ff, 1.98 V, 85 C, res and cap low). Min and max are the worst over the three corners and typ is
tt. Runs are named as follows:

- CI: `signoff run signoff/nonaramp.toml` in the CI run of commit fb908e7 on 2026-12-23.
- sweeps: `make sweep_plots`, one nominal run a point, from commit fb908e7.
- spectrum: `make spectrum_plot`, from commit fb908e7.
- crossings: `make crossings`, recorded in the document Crossing runs, from commit fb908e7.

In every run `nr_core` is simulated from its extracted layout (capacitance only) and every other
block from its schematic with estimated wire loads (source "mixed" below). Duty and amplitude
include 30 fixed-seed mismatch samples at each corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Frequency, untrimmed | code 97, tt | | 251.24 | | kHz | mixed | CI |
| Frequency, untrimmed | code 97, each corner | 210.79 | | 314.24 | kHz | mixed | CI |
| Frequency after trim | corner temperature, 1.62 to 1.98 V | 249.36 | 250.16 | 250.58 | kHz | mixed | CI |
| Frequency after trim | -40 to 85 C, 1.62 to 1.98 V, tt, ss and ff processes | 247.99 | | 250.80 | kHz | mixed | sweeps |
| Frequency move over supply | trimmed, 1.62 to 1.98 V | | | 0.364 | % | mixed | CI |
| Largest trim step | all 256 codes | | | 0.743 | % | schematic | CI |
| Duty cycle | untrimmed, 30 samples | 49.403 | | 50.476 | % | mixed | CI |
| Peak-to-peak over VDD | untrimmed, 30 samples | 0.50139 | | 0.50812 | | mixed | CI |
| Departure at turnaround | trimmed code | | 1.6647 | 2.1888 | mV | mixed | CI |
| Period jitter | estimate from .noise, trimmed code | 1.4701 | 1.4843 | 1.5085 | ns rms | model | CI |
| Model frequency against transistors | trimmed code | 0.0379 | 0.0423 | 0.2561 | % | model | CI |
| Period error after wake-up | every period from 10 us | | 0.0001 | 0.0306 | % | mixed | CI |
| READY after PD falls | trimmed code | 20.796 | 21.807 | 23.461 | us | mixed, RTL | CI |
| READY after the carrier settles | 1 us supply ramp, PD low, trimmed code | 11.992 | 11.992 | 12.027 | us | mixed, RTL | CI (por) |
| Supply current | tt | | 55.299 | | uA | mixed | CI |
| Power-down current | PD high, tt | | 7.631 | | nA | mixed | CI |
| Phase margin, reference loop | codes 0, 255 and trimmed | 70.19 | 75.78 | | deg | mixed | CI |
| Phase margin, VH, VL and VMID followers | | 70.20 | | | deg | schematic | CI |
| PORB release, VDD rising | 10 ms ramp | 1.463 | 1.463 | 1.469 | V | schematic | CI (por) |
| PORB release, VDD rising | 1 us ramp | 1.432 | 1.448 | 1.527 | V | schematic | CI (por) |
| PORB hold, VDD falling | 10 ms ramp | 1.377 | 1.378 | 1.396 | V | schematic | CI (por) |
| PORB hold, VDD falling | 1 us ramp | 1.224 | 1.397 | 1.397 | V | schematic | CI (por) |
| `nr_por` supply current | at the corner's VDD | | 0.905 | 1.084 | uA | schematic | CI (por) |
| Carrier at the rising trip | steady VDD at the trip, against the corner's VDD | 0.196 | 0.363 | 0.363 | % | mixed | CI (por) |
| `nr_valid` release, VH above VM_R | VH ramped at under 7 mV/us | 36.5 | 48.7 | 60.9 | mV | schematic | CI (por) |
| `nr_valid` fall-back, VH above VM_R | VH ramped at under 7 mV/us | 8.4 | 14.7 | 19.0 | mV | schematic | CI (por) |
| `nr_valid` supply current, holding | VH 0.2 V below VM_R | 0.222 | 0.459 | 0.751 | uA | schematic | CI (por) |
| `nr_valid` supply current, released | VH at 3VDD/4 | 0.003 | 0.118 | 0.347 | uA | schematic | CI (por) |

Period jitter is an estimate from .noise at the operating point, because ngspice has no periodic
noise analysis, and the kit's poly resistors make thermal noise only, with no flicker noise. At
tt it is made of 1.19 ns from the ramp current (the core's NMOS mirror units now set most of
it), 0.78 ns from the comparators and 0.42 ns from the thresholds after their filters. A
whole-macro transient with the ramp current noise injected on TRI as a seeded random current
(`make jitter_check`, from commit fb908e7) reads 1.269 ns over two seeds of 39 periods each,
against 1.142 ns from the model for the same injected noise. With no noise injected the
periods scatter by 0.10 ns. The 11% between the two is within what 78 periods resolve.

The row of the carrier at the rising trip stands for slow supply ramps: on a 10 ms ramp VDD
moves by under 3 mV in the periods that READY counts, so the carrier then runs at the reset's rising trip. The `por` bench
also ramps the whole macro from zero in 1 us with PD tied low. There the carrier settles 9.3 to
12.8 us after the ramp starts, and READY rises 12.0 us after that at every corner, because
`nr_valid` holds the count until VH is above VM_R.

The supply current row binds at typical alone, and the crossing
runs read up to 69.09 uA at ff, 1.98 V, -40 C. `nr_por` is designed to release between 1.30 and
1.58 V at every corner, with at least 40 mV of hysteresis and a hold level above 1.15 V.

![Trimmed frequency against temperature](freq_temp.png)

The trimmed clock of each process from -40 to 85 C at 1.62, 1.8 and 1.98 V (`make
sweep_plots`, from commit fb908e7). Over temperature at 1.8 V it moves by 0.48% (tt), 0.80%
(ss) and 0.69% (ff). The odd ff point at 85 C of the earlier sweep came from the osc deck's
pauses (doc/failures.md) and is gone.

## Untrimmed frequency spread

The untrimmed clock at code 97 spreads as follows:

- At the three corners it runs from 210.79 kHz (ss_cold) to 314.24 kHz (ff_hot) (CI).
- With the two resistor films crossed at three sigma of the kit's process statistics, it runs
  from 190.41 kHz (slow films, ss, 27 C, 1.8 V) to 332.50 kHz (fast films, ff) (`trim_crossed`,
  CI).
- Over the full crossings of process, supply, temperature and passives it runs from 193.14 kHz
  (ff, 1.98 V, 85 C, res and cap high) to 343.47 kHz (ss, 1.62 V, -40 C, res and cap low)
  (crossings).

The trim covers R_hp from 0.58 to 1.68 of its default. With the films at the kit's full corner
values the trimmed part reads 243.71 to 248.30 kHz (crossings), inside the limit but not required.

## Power-down

With PD high the ramp stops and the outputs are held:

| Output | Level in power-down |
|---|---|
| TRI | VSS |
| CLK | low |
| CLKB | high |
| READY | low |
| PORB, RESETB (internal) | low |

The ladder footer, both R5 legs, the OTA bias leg and every mirror are cut, and each gate goes to
the rail that turns its device off, and the bases of `nr_por`'s PNPs go to VDD. The macro
draws 7.631 nA at tt (CI), of which `nr_por` takes 0.11 nA and `nr_valid` 0.03 nA. When PD
falls the clock starts at once, and READY follows as described under Operation.

![Wake-up and READY](wake_ready.png)

The wake deck at tt and the trimmed code, with `nr_ctrl` through d_cosim (`make wake_plot`,
from commit fb908e7). CLK rises when PD falls, and the first charge phase starts from VSS and
lasts about 8 us while the biases come up. READY rises on the fourth CLK rise after the reset
ends, 21.8 us after PD falls.

## Carrier spectrum

![Carrier spectrum at typical](spectrum_tt.png)

The harmonics of TRI and CLK from the model at tt and the trimmed code (`make spectrum_plot`,
from commit fb908e7, the same figures as the model bench in CI).
The model rounds the triangle's corners and the clock's edges over the 0.36 ns in which the
switch pairs hand over in the delay block run. It holds no noise, so the plot shows the harmonic
content alone.

| Signal | Fundamental | Second | Third |
|---|---|---|---|
| TRI | 0.368 V peak (-11.7 dBV) | -68.1 dBc | -19.1 dBc |
| CLK | 1.146 V peak (-1.8 dBV) | -62.0 dBc | -9.5 dBc |

The even harmonics come from the duty's departure from 50% (49.97% in the model).

## Area

The drawn core `nr_core` is 7,256 um2. The rest of the macro is not drawn. As an estimate only,
the device areas of the other blocks' schematics (53,129 um2, of which `nr_por` takes 9,443
and `nr_valid` 81) with an allowance of twice that area for spacing, wells and routing, plus the
core, give about 113,500 um2 (0.11 mm2). `nr_ctrl` is placed and routed by the flow in a 60 by
60 um block.

![Layout of nr_core](nr_core_layout.png)

## Not met or not run

- Period jitter is an estimate from .noise, not a noise transient. The check with injected
  noise (`make jitter_check`) runs outside CI and covers the ramp current term only.
- Only `nr_core` is drawn and extracted. Every other block, `nr_por` and `nr_valid` among
  them, is simulated from its schematic with estimated wire loads, and the macro area is an
  estimate.
- The crossing runs and the sweeps are single nominal runs with no mismatch, and the
  trimmed-frequency rows of CI are nominal too.
- The supply current exceeds 60 uA at two crossings (69.09 uA at ff, 1.98 V, -40 C and
  64.52 uA at tt, 1.8 V, -40 C, low passives). The specification states that row at typical
  only.
- The comparator delay and latch benches exist but no row uses them, so CI does not run them.
