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

Run from 2026-12-23 14:33 to 14:42 UTC.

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
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 209.65 | kHz | ss_hot_low | 209.65 | 209.65 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 209.65 | kHz | ss_hot_low | 209.65 | 209.65 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.99 | kHz | ss_hot_low | 247.99 | 248.79 | met on the schematic |
| supply current (transistors) | at most 60 | 45.473 | uA | ss_hot_low | 45.473 | 45.473 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 82.207 | deg | ss_hot_low | 82.207 | 82.207 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.42 | deg | ss_hot_low | 101.42 | 101.42 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 101.5 | deg | ss_hot_low | 101.5 | 101.5 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 71.264 | deg | ss_hot_low | 71.264 | 71.264 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.322 | % | ss_hot_low | 0.322 | 0.322 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.041 | % | ss_hot_low | 50.041 | 50.041 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50456 | VDD | ss_hot_low | 0.50456 | 0.50456 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 61 |  | ss_hot_low | 61 | 61 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 10.175 | ns | ss_hot_low | 10.175 | 10.175 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 13.944 | ns | ss_hot_low | 13.944 | 13.944 | met on the schematic (stretch) |

## ss_hot_high

ss, 1.98 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 210.3 | kHz | ss_hot_high | 210.3 | 210.3 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 210.3 | kHz | ss_hot_high | 210.3 | 210.3 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 247.99 | kHz | ss_hot_high | 247.99 | 248.79 | met on the schematic |
| supply current (transistors) | at most 60 | 56.14 | uA | ss_hot_high | 56.14 | 56.14 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 83.076 | deg | ss_hot_high | 83.076 | 83.076 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.25 | deg | ss_hot_high | 100.25 | 100.25 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 100.36 | deg | ss_hot_high | 100.36 | 100.36 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 71.496 | deg | ss_hot_high | 71.496 | 71.496 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.321 | % | ss_hot_high | 0.321 | 0.321 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.027 | % | ss_hot_high | 50.027 | 50.027 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50403 | VDD | ss_hot_high | 0.50403 | 0.50403 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 61 |  | ss_hot_high | 61 | 61 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.377 | ns | ss_hot_high | 9.377 | 9.377 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 12.474 | ns | ss_hot_high | 12.474 | 12.474 | met on the schematic (stretch) |

## ff_cold_low

ff, 1.62 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 312.11 | kHz | ff_cold_low | 312.11 | 312.11 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 312.11 | kHz | ff_cold_low | 312.11 | 312.11 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.1 | kHz | ff_cold_low | 248.1 | 248.96 | met on the schematic |
| supply current (transistors) | at most 60 | 55.73 | uA | ff_cold_low | 55.73 | 55.73 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 67.454 | deg | ff_cold_low | 67.454 | 67.454 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.81 | deg | ff_cold_low | 101.81 | 101.81 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 106.44 | deg | ff_cold_low | 106.44 | 106.44 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.864 | deg | ff_cold_low | 68.864 | 68.864 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.35 | % | ff_cold_low | 0.35 | 0.35 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.052 | % | ff_cold_low | 50.052 | 50.052 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50485 | VDD | ff_cold_low | 0.50485 | 0.50485 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 157 |  | ff_cold_low | 157 | 157 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.222 | ns | ff_cold_low | 9.222 | 9.222 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.075 | ns | ff_cold_low | 11.075 | 11.075 | met on the schematic (stretch) |

## ff_cold_high

ff, 1.98 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 313.18 | kHz | ff_cold_high | 313.18 | 313.18 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 313.18 | kHz | ff_cold_high | 313.18 | 313.18 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.1 | kHz | ff_cold_high | 248.1 | 248.96 | met on the schematic |
| supply current (transistors) | at most 60 | 69.089 | uA | ff_cold_high | 69.089 | 69.089 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 65.276 | deg | ff_cold_high | 65.276 | 65.276 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.74 | deg | ff_cold_high | 100.74 | 100.74 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 105.55 | deg | ff_cold_high | 105.55 | 105.55 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.585 | deg | ff_cold_high | 68.585 | 68.585 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.348 | % | ff_cold_high | 0.348 | 0.348 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.047 | % | ff_cold_high | 50.047 | 50.047 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50419 | VDD | ff_cold_high | 0.50419 | 0.50419 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 157 |  | ff_cold_high | 157 | 157 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 7.925 | ns | ff_cold_high | 7.925 | 7.925 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 9.439 | ns | ff_cold_high | 9.439 | 9.439 | met on the schematic (stretch) |

## ff_hot_low

ff, 1.62 V, 85 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 313.77 | kHz | ff_hot_low | 313.77 | 313.77 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 313.77 | kHz | ff_hot_low | 313.77 | 313.77 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 249.36 | kHz | ff_hot_low | 249.36 | 249.91 | met on the schematic |
| supply current (transistors) | at most 60 | 57.033 | uA | ff_hot_low | 57.033 | 57.033 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 71.49 | deg | ff_hot_low | 71.49 | 71.49 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 111.06 | deg | ff_hot_low | 111.06 | 111.06 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 111.46 | deg | ff_hot_low | 111.46 | 111.46 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 82.897 | deg | ff_hot_low | 82.897 | 82.897 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.22 | % | ff_hot_low | 0.22 | 0.22 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.035 | % | ff_hot_low | 50.035 | 50.035 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50474 | VDD | ff_hot_low | 0.50474 | 0.50474 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 157 |  | ff_hot_low | 157 | 157 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.654 | ns | ff_hot_low | 8.654 | 8.654 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 8.862 | ns | ff_hot_low | 8.862 | 8.862 | met on the schematic (stretch) |

## ss_passives_low

ss, 1.62 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 343.47 | kHz | ss_passives_low | 343.47 | 343.47 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 343.47 | kHz | ss_passives_low | 343.47 | 343.47 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 249.27 | kHz | ss_passives_low | 249.27 | 250.48 | met on the schematic |
| supply current (transistors) | at most 60 | 59.551 | uA | ss_passives_low | 59.551 | 59.551 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 70.818 | deg | ss_passives_low | 70.818 | 70.818 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 101.5 | deg | ss_passives_low | 101.5 | 101.5 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 110.73 | deg | ss_passives_low | 110.73 | 110.73 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 69.143 | deg | ss_passives_low | 69.143 | 69.143 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.483 | % | ss_passives_low | 0.483 | 0.483 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.043 | % | ss_passives_low | 50.043 | 50.043 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50594 | VDD | ss_passives_low | 0.50594 | 0.50594 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 185 |  | ss_passives_low | 185 | 185 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 11.103 | ns | ss_passives_low | 11.103 | 11.103 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 14.232 | ns | ss_passives_low | 14.232 | 14.232 | met on the schematic (stretch) |

## ff_passives_high

ff, 1.98 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 193.14 | kHz | ff_passives_high | 193.14 | 193.14 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 193.14 | kHz | ff_passives_high | 193.14 | 193.14 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 251.6 | kHz | ff_passives_high | 249.19 | 251.6 | met on the schematic |
| supply current (transistors) | at most 60 | 53.626 | uA | ff_passives_high | 53.626 | 53.626 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 80.67 | deg | ff_passives_high | 80.67 | 80.67 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 99.642 | deg | ff_passives_high | 99.642 | 99.642 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 95.594 | deg | ff_passives_high | 95.594 | 95.594 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 89.149 | deg | ff_passives_high | 89.149 | 89.149 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.969 | % | ff_passives_high | 0.969 | 0.969 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.227 | % | ff_passives_high | 50.227 | 50.227 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50326 | VDD | ff_passives_high | 0.50326 | 0.50326 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 44 |  | ff_passives_high | 44 | 44 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.842 | ns | ff_passives_high | 8.842 | 8.842 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 10.308 | ns | ff_passives_high | 10.308 | 10.308 | met on the schematic (stretch) |

## tt_passives_low

tt, 1.8 V, -40 C, res and cap low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 328.62 | kHz | tt_passives_low | 328.62 | 328.62 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 328.62 | kHz | tt_passives_low | 328.62 | 328.62 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 248.79 | kHz | tt_passives_low | 248.79 | 249.78 | met on the schematic |
| supply current (transistors) | at most 60 | 64.521 | uA | tt_passives_low | 64.521 | 64.521 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 68.566 | deg | tt_passives_low | 68.566 | 68.566 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.88 | deg | tt_passives_low | 100.88 | 100.88 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 108.12 | deg | tt_passives_low | 108.12 | 108.12 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 68.765 | deg | tt_passives_low | 68.765 | 68.765 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.398 | % | tt_passives_low | 0.398 | 0.398 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.047 | % | tt_passives_low | 50.047 | 50.047 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50474 | VDD | tt_passives_low | 0.50474 | 0.50474 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 171 |  | tt_passives_low | 171 | 171 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 8.825 | ns | tt_passives_low | 8.825 | 8.825 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.171 | ns | tt_passives_low | 11.171 | 11.171 | met on the schematic (stretch) |

## tt_passives_high

tt, 1.8 V, 85 C, res and cap high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit oscillates, untrimmed (transistors) | at least 225, at most 275 | 201.11 | kHz | tt_passives_high | 201.11 | 201.11 | binds at typical only, not judged here |
| whole circuit oscillates inside the trim range, untrimmed (transistors) | at least 150, at most 400 | 201.11 | kHz | tt_passives_high | 201.11 | 201.11 | met on the schematic |
| frequency after trim at 27 C and 1.8 V, held over supply and temperature (transistors) | at least 242.5, at most 257.5 | 251.47 | kHz | tt_passives_high | 249.33 | 251.47 | met on the schematic |
| supply current (transistors) | at most 60 | 49.312 | uA | tt_passives_high | 49.312 | 49.312 | binds at typical only, not judged here |
| phase margin of the reference current loop (transistors) | at least 60 | 81.756 | deg | tt_passives_high | 81.756 | 81.756 | met on the schematic |
| phase margin of the VH follower (transistors) | at least 60 | 100.44 | deg | tt_passives_high | 100.44 | 100.44 | met on the schematic |
| phase margin of the VL follower (transistors) | at least 60 | 98.519 | deg | tt_passives_high | 98.519 | 98.519 | met on the schematic |
| phase margin of the mid-ramp follower (transistors) | at least 60 | 75.412 | deg | tt_passives_high | 75.412 | 75.412 | met on the schematic |
| frequency move across 1.62 to 1.98 V with trim held (transistors) | at most 1 | 0.859 | % | tt_passives_high | 0.859 | 0.859 | met on the schematic (stretch) |
| clock duty cycle, untrimmed, nominal run | at least 48.5, at most 51.5 | 50.033 | % | tt_passives_high | 50.033 | 50.033 | met on the schematic (stretch) |
| triangle peak-to-peak over VDD, untrimmed, nominal run | at least 0.48, at most 0.52 | 0.50392 | VDD | tt_passives_high | 0.50392 | 0.50392 | met on the schematic (stretch) |
| code found at 27 C and 1.8 V | at least 0, at most 255 | 52 |  | tt_passives_high | 52 | 52 | met on the schematic (stretch) |
| VH comparator delay at the ramp slope | at most 15 | 9.371 | ns | tt_passives_high | 9.371 | 9.371 | met on the schematic (stretch) |
| VL comparator delay at the ramp slope | at most 15 | 11.778 | ns | tt_passives_high | 11.778 | 11.778 | met on the schematic (stretch) |

## films_slow_cap_high

tt, 1.8 V, -40 C, high_po high, generic_po low, MIM high, cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slow films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 250.51 | kHz | films_slow_cap_high | 250.51 | 250.51 | met on the schematic (stretch) |
| slow films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 243.71 | kHz | films_slow_cap_high | 243.71 | 244.4 | met on the schematic (stretch) |
| slow films at full corner values, code found | at least 0, at most 255 | 11 |  | films_slow_cap_high | 11 | 11 | met on the schematic (stretch) |

## films_slow_cap_low

tt, 1.8 V, -40 C, high_po high, generic_po low, MIM low, cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slow films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 249.84 | kHz | films_slow_cap_low | 249.84 | 249.84 | met on the schematic (stretch) |
| slow films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 243.89 | kHz | films_slow_cap_low | 243.89 | 244.73 | met on the schematic (stretch) |
| slow films at full corner values, code found | at least 0, at most 255 | 45 |  | films_slow_cap_low | 45 | 45 | met on the schematic (stretch) |

## films_fast_cap_high

tt, 1.8 V, 85 C, high_po low, generic_po high, MIM high, hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 250.93 | kHz | films_fast_cap_high | 250.93 | 250.93 | met on the schematic (stretch) |
| fast films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 247.62 | kHz | films_fast_cap_high | 247.62 | 248.3 | met on the schematic (stretch) |
| fast films at full corner values, code found | at least 0, at most 255 | 154 |  | films_fast_cap_high | 154 | 154 | met on the schematic (stretch) |

## films_fast_cap_low

tt, 1.8 V, 85 C, high_po low, generic_po high, MIM low, hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| fast films at full corner values, frequency the trim search reaches | at least 242.5, at most 257.5 | 250.19 | kHz | films_fast_cap_low | 250.19 | 250.19 | met on the schematic (stretch) |
| fast films at full corner values, trimmed, at temperature and both supply ends | at least 242.5, at most 257.5 | 246.81 | kHz | films_fast_cap_low | 246.81 | 247.68 | met on the schematic (stretch) |
| fast films at full corner values, code found | at least 0, at most 255 | 223 |  | films_fast_cap_low | 223 | 223 | met on the schematic (stretch) |

## step_tt

locked corner tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.0014 | % | tt | 0.0014 | 0.0014 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | 0.0013 | % | tt | 0.0013 | 0.0013 | met on the schematic (stretch) |

## step_ss_cold

locked corner ss_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.0121 | % | ss_cold | 0.0121 | 0.0121 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | -0.0001 | % | ss_cold | -0.0001 | -0.0001 | met on the schematic (stretch) |

## step_ff_hot

locked corner ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| single periods at the bench step against a 1 ns-step reference | at most 0.02 | 0.0036 | % | ff_hot | 0.0036 | 0.0036 | met on the schematic (stretch) |
| frequency at the bench step against a 1 ns-step reference | at least -0.1, at most 0.1 | 0.0031 | % | ff_hot | 0.0031 | 0.0031 | met on the schematic (stretch) |
