# Crossing runs

This file is written by `make crossings` (nonaramp/crossings.py) and is committed with its
generator. Every figure below comes from `signoff sim` on build/crossings/crossings.toml, which
adds the crossing corners, benches and rows to the project's models configuration, so the
locked rows are judged at each crossing as they are at the locked corners. The core is
simulated from its extracted layout and every other block from its schematic, a mix that
signoff prints as 'on the schematic'. Rows marked stretch belong to these runs only and gate
nothing. Mismatch is left out (one nominal run), so duty and amplitude appear as nominal rows.
Rows that the specification states at typical alone (the untrimmed frequency near 250 kHz,
supply current) are printed at each crossing with their figure and are not judged there.

Run from 2026-12-23 00:53 to 01:16 UTC.

## Summary

| Run | Conditions | Purpose | Outcome |
|---|---|---|---|
| ss_hot_low | ss, 1.62 V, 85 C, res and cap high | slow devices hot, low supply | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| ss_hot_high | ss, 1.98 V, 85 C, res and cap high | slow devices hot, high supply | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| ff_cold_low | ff, 1.62 V, -40 C, res and cap low | fast devices cold, low supply | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| ff_cold_high | ff, 1.98 V, -40 C, res and cap low | fast devices cold, high supply | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| ff_hot_low | ff, 1.62 V, 85 C, res and cap low | fast and hot at low supply, headroom of the core | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| ss_passives_low | ss, 1.62 V, -40 C, res and cap low | slow devices against low resistors and capacitors | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| ff_passives_high | ff, 1.98 V, 85 C, res and cap high | fast devices against high resistors and capacitors | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| tt_passives_low | tt, 1.8 V, -40 C, res and cap low | typical devices, low passives, cold | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| tt_passives_high | tt, 1.8 V, 85 C, res and cap high | typical devices, high passives, hot | every row met (signoff sim exited 1: a row that binds at typical only missed here) |
| films_slow_cap_high | tt, 1.8 V, -40 C, high_po high, generic_po low, MIM high, cold | films crossed at the kit's full corner values | every row met |
| films_slow_cap_low | tt, 1.8 V, -40 C, high_po high, generic_po low, MIM low, cold | films crossed at the kit's full corner values | every row met |
| films_fast_cap_high | tt, 1.8 V, 85 C, high_po low, generic_po high, MIM high, hot | films crossed at the kit's full corner values | every row met |
| films_fast_cap_low | tt, 1.8 V, 85 C, high_po low, generic_po high, MIM low, hot | films crossed at the kit's full corner values | every row met |
| step_tt | locked corner tt | time step of the benches that time edges | every row met |
| step_ss_cold | locked corner ss_cold | time step of the benches that time edges | every row met |
| step_ff_hot | locked corner ff_hot | time step of the benches that time edges | every row met |

## ss_hot_low

ss, 1.62 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 208.4 | kHz | ss_hot_low | 208.4 | 208.4 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 208.4 | kHz | ss_hot_low | 208.4 | 208.4 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.73 | kHz | ss_hot_low | 247.73 | 249.19 | met on the schematic |
| supply current (transistors) | at most 60 | 29.454 | uA | ss_hot_low | 29.454 | 29.454 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 79.006 | deg | ss_hot_low | 79.006 | 79.006 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.42 | deg | ss_hot_low | 101.42 | 101.42 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 101.5 | deg | ss_hot_low | 101.5 | 101.5 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 71.264 | deg | ss_hot_low | 71.264 | 71.264 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.59 | % | ss_hot_low | 0.59 | 0.59 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.106 | % | ss_hot_low | 50.106 | 50.106 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50826 | VDD | ss_hot_low | 0.50826 | 0.50826 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 60 |  | ss_hot_low | 60 | 60 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 10.175 | ns | ss_hot_low | 10.175 | 10.175 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 13.944 | ns | ss_hot_low | 13.944 | 13.944 | met on the schematic (stretch) |

## ss_hot_high

ss, 1.98 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 209.49 | kHz | ss_hot_high | 209.49 | 209.49 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 209.49 | kHz | ss_hot_high | 209.49 | 209.49 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.73 | kHz | ss_hot_high | 247.73 | 249.19 | met on the schematic |
| supply current (transistors) | at most 60 | 36.839 | uA | ss_hot_high | 36.839 | 36.839 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 84.288 | deg | ss_hot_high | 84.288 | 84.288 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.25 | deg | ss_hot_high | 100.25 | 100.25 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 100.36 | deg | ss_hot_high | 100.36 | 100.36 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 71.496 | deg | ss_hot_high | 71.496 | 71.496 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.586 | % | ss_hot_high | 0.586 | 0.586 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.092 | % | ss_hot_high | 50.092 | 50.092 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50651 | VDD | ss_hot_high | 0.50651 | 0.50651 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 60 |  | ss_hot_high | 60 | 60 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.377 | ns | ss_hot_high | 9.377 | 9.377 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 12.474 | ns | ss_hot_high | 12.474 | 12.474 | met on the schematic (stretch) |

## ff_cold_low

ff, 1.62 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 310.42 | kHz | ff_cold_low | 310.42 | 310.42 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 310.42 | kHz | ff_cold_low | 310.42 | 310.42 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.65 | kHz | ff_cold_low | 247.65 | 249.12 | met on the schematic |
| supply current (transistors) | at most 60 | 36.4 | uA | ff_cold_low | 36.4 | 36.4 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 63.541 | deg | ff_cold_low | 63.541 | 63.541 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.81 | deg | ff_cold_low | 101.81 | 101.81 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 106.44 | deg | ff_cold_low | 106.44 | 106.44 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.864 | deg | ff_cold_low | 68.864 | 68.864 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.596 | % | ff_cold_low | 0.596 | 0.596 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.126 | % | ff_cold_low | 50.126 | 50.126 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50755 | VDD | ff_cold_low | 0.50755 | 0.50755 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 156 |  | ff_cold_low | 156 | 156 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.222 | ns | ff_cold_low | 9.222 | 9.222 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.075 | ns | ff_cold_low | 11.075 | 11.075 | met on the schematic (stretch) |

## ff_cold_high

ff, 1.98 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 312.18 | kHz | ff_cold_high | 312.18 | 312.18 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 312.18 | kHz | ff_cold_high | 312.18 | 312.18 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.65 | kHz | ff_cold_high | 247.65 | 249.12 | met on the schematic |
| supply current (transistors) | at most 60 | 45.765 | uA | ff_cold_high | 45.765 | 45.765 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 68.739 | deg | ff_cold_high | 68.739 | 68.739 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.74 | deg | ff_cold_high | 100.74 | 100.74 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 105.55 | deg | ff_cold_high | 105.55 | 105.55 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.585 | deg | ff_cold_high | 68.585 | 68.585 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.593 | % | ff_cold_high | 0.593 | 0.593 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.141 | % | ff_cold_high | 50.141 | 50.141 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50611 | VDD | ff_cold_high | 0.50611 | 0.50611 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 156 |  | ff_cold_high | 156 | 156 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 7.925 | ns | ff_cold_high | 7.925 | 7.925 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 9.439 | ns | ff_cold_high | 9.439 | 9.439 | met on the schematic (stretch) |

## ff_hot_low

ff, 1.62 V, 85 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 311.47 | kHz | ff_hot_low | 311.47 | 311.47 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 311.47 | kHz | ff_hot_low | 311.47 | 311.47 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.66 | kHz | ff_hot_low | 248.66 | 249.95 | met on the schematic |
| supply current (transistors) | at most 60 | 37.229 | uA | ff_hot_low | 37.229 | 37.229 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 67.087 | deg | ff_hot_low | 67.087 | 67.087 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 111.06 | deg | ff_hot_low | 111.06 | 111.06 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 111.46 | deg | ff_hot_low | 111.46 | 111.46 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 82.897 | deg | ff_hot_low | 82.897 | 82.897 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.517 | % | ff_hot_low | 0.517 | 0.517 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.098 | % | ff_hot_low | 50.098 | 50.098 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50866 | VDD | ff_hot_low | 0.50866 | 0.50866 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 156 |  | ff_hot_low | 156 | 156 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.654 | ns | ff_hot_low | 8.654 | 8.654 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 8.862 | ns | ff_hot_low | 8.862 | 8.862 | met on the schematic (stretch) |

## ss_passives_low

ss, 1.62 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 341.1 | kHz | ss_passives_low | 341.1 | 341.1 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 341.1 | kHz | ss_passives_low | 341.1 | 341.1 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.97 | kHz | ss_passives_low | 248.97 | 250.93 | met on the schematic |
| supply current (transistors) | at most 60 | 38.911 | uA | ss_passives_low | 38.911 | 38.911 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 64.453 | deg | ss_passives_low | 64.453 | 64.453 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.5 | deg | ss_passives_low | 101.5 | 101.5 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 110.73 | deg | ss_passives_low | 110.73 | 110.73 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 69.143 | deg | ss_passives_low | 69.143 | 69.143 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.786 | % | ss_passives_low | 0.786 | 0.786 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.111 | % | ss_passives_low | 50.111 | 50.111 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.5093 | VDD | ss_passives_low | 0.5093 | 0.5093 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 183 |  | ss_passives_low | 183 | 183 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 11.103 | ns | ss_passives_low | 11.103 | 11.103 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 14.232 | ns | ss_passives_low | 14.232 | 14.232 | met on the schematic (stretch) |

## ff_passives_high

ff, 1.98 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 191.9 | kHz | ff_passives_high | 191.9 | 191.9 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 191.9 | kHz | ff_passives_high | 191.9 | 191.9 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.81 | kHz | ff_passives_high | 248.81 | 249.72 | met on the schematic |
| supply current (transistors) | at most 60 | 35.783 | uA | ff_passives_high | 35.783 | 35.783 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 82.912 | deg | ff_passives_high | 82.912 | 82.912 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 99.642 | deg | ff_passives_high | 99.642 | 99.642 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 95.594 | deg | ff_passives_high | 95.594 | 95.594 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 89.149 | deg | ff_passives_high | 89.149 | 89.149 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.364 | % | ff_passives_high | 0.364 | 0.364 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.133 | % | ff_passives_high | 50.133 | 50.133 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.5053 | VDD | ff_passives_high | 0.5053 | 0.5053 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 43 |  | ff_passives_high | 43 | 43 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.842 | ns | ff_passives_high | 8.842 | 8.842 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 10.308 | ns | ff_passives_high | 10.308 | 10.308 | met on the schematic (stretch) |

## tt_passives_low

tt, 1.8 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 327.05 | kHz | tt_passives_low | 327.05 | 327.05 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 327.05 | kHz | tt_passives_low | 327.05 | 327.05 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.84 | kHz | tt_passives_low | 248.84 | 250.49 | met on the schematic |
| supply current (transistors) | at most 60 | 42.461 | uA | tt_passives_low | 42.461 | 42.461 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 67.24 | deg | tt_passives_low | 67.24 | 67.24 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.88 | deg | tt_passives_low | 100.88 | 100.88 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 108.12 | deg | tt_passives_low | 108.12 | 108.12 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.765 | deg | tt_passives_low | 68.765 | 68.765 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.659 | % | tt_passives_low | 0.659 | 0.659 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.12 | % | tt_passives_low | 50.12 | 50.12 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50721 | VDD | tt_passives_low | 0.50721 | 0.50721 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 169 |  | tt_passives_low | 169 | 169 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.825 | ns | tt_passives_low | 8.825 | 8.825 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.171 | ns | tt_passives_low | 11.171 | 11.171 | met on the schematic (stretch) |

## tt_passives_high

tt, 1.8 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 200.26 | kHz | tt_passives_high | 200.26 | 200.26 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 200.26 | kHz | tt_passives_high | 200.26 | 200.26 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.87 | kHz | tt_passives_high | 248.87 | 250.03 | met on the schematic |
| supply current (transistors) | at most 60 | 32.274 | uA | tt_passives_high | 32.274 | 32.274 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 81.303 | deg | tt_passives_high | 81.303 | 81.303 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.44 | deg | tt_passives_high | 100.44 | 100.44 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 98.519 | deg | tt_passives_high | 98.519 | 98.519 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 75.412 | deg | tt_passives_high | 75.412 | 75.412 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.462 | % | tt_passives_high | 0.462 | 0.462 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.108 | % | tt_passives_high | 50.108 | 50.108 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50668 | VDD | tt_passives_high | 0.50668 | 0.50668 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 51 |  | tt_passives_high | 51 | 51 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.371 | ns | tt_passives_high | 9.371 | 9.371 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.778 | ns | tt_passives_high | 11.778 | 11.778 | met on the schematic (stretch) |

## films_slow_cap_high

tt, 1.8 V, -40 C, high_po high, generic_po low, MIM high, cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slow films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 250.05 | kHz | films_slow_cap_high | 250.05 | 250.05 | met on the schematic (stretch) |
| slow films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 244.08 | kHz | films_slow_cap_high | 244.08 | 245.26 | met on the schematic (stretch) |
| slow films at full corner values, code found | at least 0, at most 255 | 10 |  | films_slow_cap_high | 10 | 10 | met on the schematic (stretch) |

## films_slow_cap_low

tt, 1.8 V, -40 C, high_po high, generic_po low, MIM low, cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slow films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 249.98 | kHz | films_slow_cap_low | 249.98 | 249.98 | met on the schematic (stretch) |
| slow films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 243.75 | kHz | films_slow_cap_low | 243.75 | 245.21 | met on the schematic (stretch) |
| slow films at full corner values, code found | at least 0, at most 255 | 44 |  | films_slow_cap_low | 44 | 44 | met on the schematic (stretch) |

## films_fast_cap_high

tt, 1.8 V, 85 C, high_po low, generic_po high, MIM high, hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 250.75 | kHz | films_fast_cap_high | 250.75 | 250.75 | met on the schematic (stretch) |
| fast films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 247.13 | kHz | films_fast_cap_high | 247.13 | 248.29 | met on the schematic (stretch) |
| fast films at full corner values, code found | at least 0, at most 255 | 153 |  | films_fast_cap_high | 153 | 153 | met on the schematic (stretch) |

## films_fast_cap_low

tt, 1.8 V, 85 C, high_po low, generic_po high, MIM low, hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 250.4 | kHz | films_fast_cap_low | 250.4 | 250.4 | met on the schematic (stretch) |
| fast films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 246.67 | kHz | films_fast_cap_low | 246.67 | 248.09 | met on the schematic (stretch) |
| fast films at full corner values, code found | at least 0, at most 255 | 221 |  | films_fast_cap_low | 221 | 221 | met on the schematic (stretch) |

## step_tt

locked corner tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.0024 | % | tt | 0.0024 | 0.0024 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | 0.0005 | % | tt | 0.0005 | 0.0005 | met on the schematic (stretch) |

## step_ss_cold

locked corner ss_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.001 | % | ss_cold | 0.001 | 0.001 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | 0 | % | ss_cold | 0 | 0 | met on the schematic (stretch) |

## step_ff_hot

locked corner ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.0023 | % | ff_hot | 0.0023 | 0.0023 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | -0.0001 | % | ff_hot | -0.0001 | -0.0001 | met on the schematic (stretch) |
