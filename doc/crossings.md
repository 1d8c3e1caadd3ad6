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

Run from 2026-12-23 03:50 to 04:22 UTC.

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
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 209.42 | kHz | ss_hot_low | 209.42 | 209.42 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 209.42 | kHz | ss_hot_low | 209.42 | 209.42 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.75 | kHz | ss_hot_low | 247.75 | 248.69 | met on the schematic |
| supply current (transistors) | at most 60 | 43.421 | uA | ss_hot_low | 43.421 | 43.421 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 76.65 | deg | ss_hot_low | 76.65 | 76.65 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.42 | deg | ss_hot_low | 101.42 | 101.42 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 101.5 | deg | ss_hot_low | 101.5 | 101.5 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 71.264 | deg | ss_hot_low | 71.264 | 71.264 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.376 | % | ss_hot_low | 0.376 | 0.376 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.043 | % | ss_hot_low | 50.043 | 50.043 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50464 | VDD | ss_hot_low | 0.50464 | 0.50464 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 61 |  | ss_hot_low | 61 | 61 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 10.175 | ns | ss_hot_low | 10.175 | 10.175 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 13.944 | ns | ss_hot_low | 13.944 | 13.944 | met on the schematic (stretch) |

## ss_hot_high

ss, 1.98 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 210.14 | kHz | ss_hot_high | 210.14 | 210.14 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 210.14 | kHz | ss_hot_high | 210.14 | 210.14 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.75 | kHz | ss_hot_high | 247.75 | 248.69 | met on the schematic |
| supply current (transistors) | at most 60 | 54.074 | uA | ss_hot_high | 54.074 | 54.074 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 81.587 | deg | ss_hot_high | 81.587 | 81.587 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.25 | deg | ss_hot_high | 100.25 | 100.25 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 100.36 | deg | ss_hot_high | 100.36 | 100.36 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 71.496 | deg | ss_hot_high | 71.496 | 71.496 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.375 | % | ss_hot_high | 0.375 | 0.375 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.026 | % | ss_hot_high | 50.026 | 50.026 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50404 | VDD | ss_hot_high | 0.50404 | 0.50404 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 61 |  | ss_hot_high | 61 | 61 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.377 | ns | ss_hot_high | 9.377 | 9.377 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 12.474 | ns | ss_hot_high | 12.474 | 12.474 | met on the schematic (stretch) |

## ff_cold_low

ff, 1.62 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 311.77 | kHz | ff_cold_low | 311.77 | 311.77 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 311.77 | kHz | ff_cold_low | 311.77 | 311.77 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.69 | kHz | ff_cold_low | 248.69 | 249.62 | met on the schematic |
| supply current (transistors) | at most 60 | 53.056 | uA | ff_cold_low | 53.056 | 53.056 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 62.052 | deg | ff_cold_low | 62.052 | 62.052 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.81 | deg | ff_cold_low | 101.81 | 101.81 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 106.44 | deg | ff_cold_low | 106.44 | 106.44 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.864 | deg | ff_cold_low | 68.864 | 68.864 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.374 | % | ff_cold_low | 0.374 | 0.374 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.053 | % | ff_cold_low | 50.053 | 50.053 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50485 | VDD | ff_cold_low | 0.50485 | 0.50485 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 156 |  | ff_cold_low | 156 | 156 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.222 | ns | ff_cold_low | 9.222 | 9.222 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.075 | ns | ff_cold_low | 11.075 | 11.075 | met on the schematic (stretch) |

## ff_cold_high

ff, 1.98 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 312.93 | kHz | ff_cold_high | 312.93 | 312.93 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 312.93 | kHz | ff_cold_high | 312.93 | 312.93 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.69 | kHz | ff_cold_high | 248.69 | 249.62 | met on the schematic |
| supply current (transistors) | at most 60 | 66.395 | uA | ff_cold_high | 66.395 | 66.395 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 66.904 | deg | ff_cold_high | 66.904 | 66.904 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.74 | deg | ff_cold_high | 100.74 | 100.74 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 105.55 | deg | ff_cold_high | 105.55 | 105.55 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.585 | deg | ff_cold_high | 68.585 | 68.585 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.373 | % | ff_cold_high | 0.373 | 0.373 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.047 | % | ff_cold_high | 50.047 | 50.047 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50419 | VDD | ff_cold_high | 0.50419 | 0.50419 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 156 |  | ff_cold_high | 156 | 156 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 7.925 | ns | ff_cold_high | 7.925 | 7.925 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 9.439 | ns | ff_cold_high | 9.439 | 9.439 | met on the schematic (stretch) |

## ff_hot_low

ff, 1.62 V, 85 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 313.34 | kHz | ff_hot_low | 313.34 | 313.34 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 313.34 | kHz | ff_hot_low | 313.34 | 313.34 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 250.52 | kHz | ff_hot_low | 249.87 | 250.52 | met on the schematic |
| supply current (transistors) | at most 60 | 54.189 | uA | ff_hot_low | 54.189 | 54.189 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 64.565 | deg | ff_hot_low | 64.565 | 64.565 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 111.06 | deg | ff_hot_low | 111.06 | 111.06 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 111.46 | deg | ff_hot_low | 111.46 | 111.46 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 82.897 | deg | ff_hot_low | 82.897 | 82.897 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.261 | % | ff_hot_low | 0.261 | 0.261 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.037 | % | ff_hot_low | 50.037 | 50.037 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50474 | VDD | ff_hot_low | 0.50474 | 0.50474 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 156 |  | ff_hot_low | 156 | 156 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.654 | ns | ff_hot_low | 8.654 | 8.654 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 8.862 | ns | ff_hot_low | 8.862 | 8.862 | met on the schematic (stretch) |

## ss_passives_low

ss, 1.62 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 343.11 | kHz | ss_passives_low | 343.11 | 343.11 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 343.11 | kHz | ss_passives_low | 343.11 | 343.11 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 249.01 | kHz | ss_passives_low | 249.01 | 250.29 | met on the schematic |
| supply current (transistors) | at most 60 | 57.199 | uA | ss_passives_low | 57.199 | 57.199 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 63.284 | deg | ss_passives_low | 63.284 | 63.284 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.5 | deg | ss_passives_low | 101.5 | 101.5 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 110.73 | deg | ss_passives_low | 110.73 | 110.73 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 69.143 | deg | ss_passives_low | 69.143 | 69.143 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.513 | % | ss_passives_low | 0.513 | 0.513 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.044 | % | ss_passives_low | 50.044 | 50.044 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50594 | VDD | ss_passives_low | 0.50594 | 0.50594 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 185 |  | ss_passives_low | 185 | 185 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 11.103 | ns | ss_passives_low | 11.103 | 11.103 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 14.232 | ns | ss_passives_low | 14.232 | 14.232 | met on the schematic (stretch) |

## ff_passives_high

ff, 1.98 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 193 | kHz | ff_passives_high | 193 | 193 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 193 | kHz | ff_passives_high | 193 | 193 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.61 | kHz | ff_passives_high | 247.61 | 249.82 | met on the schematic |
| supply current (transistors) | at most 60 | 51.408 | uA | ff_passives_high | 51.408 | 51.408 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 80.418 | deg | ff_passives_high | 80.418 | 80.418 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 99.642 | deg | ff_passives_high | 99.642 | 99.642 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 95.594 | deg | ff_passives_high | 95.594 | 95.594 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 89.149 | deg | ff_passives_high | 89.149 | 89.149 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.892 | % | ff_passives_high | 0.892 | 0.892 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.233 | % | ff_passives_high | 50.233 | 50.233 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50317 | VDD | ff_passives_high | 0.50317 | 0.50317 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 45 |  | ff_passives_high | 45 | 45 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.842 | ns | ff_passives_high | 8.842 | 8.842 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 10.308 | ns | ff_passives_high | 10.308 | 10.308 | met on the schematic (stretch) |

## tt_passives_low

tt, 1.8 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 328.33 | kHz | tt_passives_low | 328.33 | 328.33 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 328.33 | kHz | tt_passives_low | 328.33 | 328.33 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.53 | kHz | tt_passives_low | 248.53 | 249.59 | met on the schematic |
| supply current (transistors) | at most 60 | 62.065 | uA | tt_passives_low | 62.065 | 62.065 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 65.675 | deg | tt_passives_low | 65.675 | 65.675 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.88 | deg | tt_passives_low | 100.88 | 100.88 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 108.12 | deg | tt_passives_low | 108.12 | 108.12 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.765 | deg | tt_passives_low | 68.765 | 68.765 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.428 | % | tt_passives_low | 0.428 | 0.428 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.048 | % | tt_passives_low | 50.048 | 50.048 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50474 | VDD | tt_passives_low | 0.50474 | 0.50474 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 171 |  | tt_passives_low | 171 | 171 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.825 | ns | tt_passives_low | 8.825 | 8.825 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.171 | ns | tt_passives_low | 11.171 | 11.171 | met on the schematic (stretch) |

## tt_passives_high

tt, 1.8 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 200.91 | kHz | tt_passives_high | 200.91 | 200.91 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 200.91 | kHz | tt_passives_high | 200.91 | 200.91 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.8 | kHz | tt_passives_high | 248.8 | 249.42 | met on the schematic |
| supply current (transistors) | at most 60 | 47.204 | uA | tt_passives_high | 47.204 | 47.204 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 78.867 | deg | tt_passives_high | 78.867 | 78.867 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.44 | deg | tt_passives_high | 100.44 | 100.44 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 98.519 | deg | tt_passives_high | 98.519 | 98.519 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 75.412 | deg | tt_passives_high | 75.412 | 75.412 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.247 | % | tt_passives_high | 0.247 | 0.247 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.032 | % | tt_passives_high | 50.032 | 50.032 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50392 | VDD | tt_passives_high | 0.50392 | 0.50392 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 52 |  | tt_passives_high | 52 | 52 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.371 | ns | tt_passives_high | 9.371 | 9.371 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.778 | ns | tt_passives_high | 11.778 | 11.778 | met on the schematic (stretch) |

## films_slow_cap_high

tt, 1.8 V, -40 C, high_po high, generic_po low, MIM high, cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slow films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 249.1 | kHz | films_slow_cap_high | 249.1 | 249.1 | met on the schematic (stretch) |
| slow films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 243.31 | kHz | films_slow_cap_high | 243.31 | 244.08 | met on the schematic (stretch) |
| slow films at full corner values, code found | at least 0, at most 255 | 11 |  | films_slow_cap_high | 11 | 11 | met on the schematic (stretch) |

## films_slow_cap_low

tt, 1.8 V, -40 C, high_po high, generic_po low, MIM low, cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slow films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 250.91 | kHz | films_slow_cap_low | 250.91 | 250.91 | met on the schematic (stretch) |
| slow films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 244.88 | kHz | films_slow_cap_low | 244.88 | 245.83 | met on the schematic (stretch) |
| slow films at full corner values, code found | at least 0, at most 255 | 44 |  | films_slow_cap_low | 44 | 44 | met on the schematic (stretch) |

## films_fast_cap_high

tt, 1.8 V, 85 C, high_po low, generic_po high, MIM high, hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 251.04 | kHz | films_fast_cap_high | 251.04 | 251.04 | met on the schematic (stretch) |
| fast films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 246.59 | kHz | films_fast_cap_high | 246.59 | 249.55 | met on the schematic (stretch) |
| fast films at full corner values, code found | at least 0, at most 255 | 155 |  | films_fast_cap_high | 155 | 155 | met on the schematic (stretch) |

## films_fast_cap_low

tt, 1.8 V, 85 C, high_po low, generic_po high, MIM low, hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 250.7 | kHz | films_fast_cap_low | 250.7 | 250.7 | met on the schematic (stretch) |
| fast films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 247.26 | kHz | films_fast_cap_low | 247.26 | 248.19 | met on the schematic (stretch) |
| fast films at full corner values, code found | at least 0, at most 255 | 222 |  | films_fast_cap_low | 222 | 222 | met on the schematic (stretch) |

## step_tt

locked corner tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.0025 | % | tt | 0.0025 | 0.0025 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | 0.0016 | % | tt | 0.0016 | 0.0016 | met on the schematic (stretch) |

## step_ss_cold

locked corner ss_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.0006 | % | ss_cold | 0.0006 | 0.0006 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | -0.0005 | % | ss_cold | -0.0005 | -0.0005 | met on the schematic (stretch) |

## step_ff_hot

locked corner ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.0027 | % | ff_hot | 0.0027 | 0.0027 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | 0.0022 | % | ff_hot | 0.0022 | 0.0022 | met on the schematic (stretch) |
