# Crossings of the ranges

The three corners of the specification leave most combinations of process, passives, supply and temperature unrun. Each block's shortest testbench was therefore run once, outside the sign-off, at the crossings that the ranges allow. The corners that the locked limits do not hold are defined in `sweeps/crossings.toml`, and `make crossings` reruns the whole table into `build/crossings/`.

| Crossing | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| slow, 1.1 V | ss | 1.1 V | 0 C | high |
| slow, 1.3 V | ss | 1.3 V | 0 C | high |
| fast, 1.1 V | ff | 1.1 V | 70 C | low |
| slow_rc_low | ss | 1.1 V | 0 C | low |
| fast_rc_high | ff | 1.3 V | 70 C | high |
| typical_rc_low | tt | 1.2 V | 27 C | low |
| typical_rc_high | tt | 1.2 V | 27 C | high |

Every figure here is from the schematic, with no mismatch. Each run was `signoff sim sweeps/crossings.toml BENCH --corner NAME [--at vdd=X] --samples 0`, for example `signoff sim sweeps/crossings.toml loop --corner slow --at vdd=1.3 --samples 0`. The conveyor runs were made after its start-up and phase-margin changes, and before the drawn conveyor replaced its schematic in the whole oscillator.

## Failures found and mended

Two crossings failed on the first cut, and both now hold as rows of the sign-off:

- At ff, 1.3 V, 70 C with R and C high the start-up kick overdrove the conveyor, and the second period came out 67% long. The crossing is kept as the project corner fast_rc_high, where every row is judged (conveyor start-up crossing note).
- At ss, 0 C, 1.3 V the conveyor loop had 54.1 degrees of phase margin. The project row phase_margin_supply now holds it at 1.1 and 1.3 V at every corner (conveyor phase margin over supply note).

## Conveyor

Benches ccii, loop and wakeup. The phase margin is the worst of 2 and 20 pF at 1.1 and 1.3 V.

| Crossing | startup_us | x_peak_pct | x_offset_mv | Z+ / Z- ratio shift | phase margin | first_edge_us | second_period_error_pct |
|---|---|---|---|---|---|---|---|
| slow, 1.1 V | 17.00 | 108.8 | -0.79 | -0.095 / 0.076% | 59.3 deg | 18.67 | 0.085 |
| slow, 1.3 V | 11.47 | 108.8 | -0.22 | -0.094 / 0.076% | 57.6 deg | 13.47 | 0.041 |
| fast, 1.1 V | 10.29 | 100.7 | 0.18 | 0.026 / 0.066% | 67.1 deg | 10.89 | 0.041 |
| slow_rc_low | 18.14 | 107.8 | -0.84 | -0.218 / 0.098% | 60.0 deg | 18.58 | 0.048 |
| fast_rc_high | 8.78 | 109.0 | 0.60 | 0.111 / 0.062% | 62.2 deg | 9.64 | 0.038 |
| typical_rc_low | 13.46 | 103.6 | -0.11 | -0.080 / 0.072% | 62.1 deg | 12.91 | 0.098 |
| typical_rc_high | 11.62 | 104.5 | -0.11 | 0.018 / 0.058% | 59.4 deg | 12.61 | 0.007 |

At slow_rc_low the Z+ ratio shift misses its 0.15% block target, which is a stretch row. The first edge leaves only 1.3 us of margin at slow and at slow_rc_low.

## Comparators

Bench comparator. Its deck always measures the delay shift at 1.1 V against 1.3 V, so the shift does not change between the two slow crossings.

| Crossing | Delay lo / hi, 2 to 20 pF (ns) | Bow lo / hi (ns) | Shift lo / hi (ns) | Offset lo / hi / window (mV) | Idle / peak current (uA) | Power-down (nA) |
|---|---|---|---|---|---|---|
| slow, 1.1 V | 86.4-91.5 / 86.1-90.4 | 2.67 / 1.58 | 3.97 / 3.12 | 0.018 / -0.015 / -0.033 | 1.00 / 1.54 | 0.252 |
| slow, 1.3 V | 81.7-88.1 / 82.2-88.8 | 3.03 / 4.30 | 3.97 / 3.12 | 0.005 / -0.005 / -0.010 | 1.03 / 1.71 | 0.347 |
| fast, 1.1 V | 63.5-71.0 / 63.5-71.6 | 1.81 / 1.89 | 1.86 / 1.52 | -0.006 / 0.005 / 0.011 | 1.11 / 1.79 | 0.356 |
| slow_rc_low | 70.3-73.8 / 69.5-72.7 | 0.66 / 0.82 | 2.52 / 2.52 | 0.025 / -0.025 / -0.050 | 1.00 / 1.53 | 0.280 |
| fast_rc_high | 77.9-87.4 / 76.0-86.5 | 3.28 / 3.49 | 1.84 / 1.16 | -0.016 / 0.015 / 0.031 | 1.16 / 1.95 | 0.385 |
| typical_rc_low | 65.5-70.3 / 64.2-69.7 | 1.24 / 2.04 | 2.62 / 2.76 | 0.005 / -0.005 / -0.010 | 1.04 / 1.71 | 0.406 |
| typical_rc_high | 81.6-89.2 / 80.2-87.8 | 2.74 / 4.01 | 2.83 / 2.20 | 0.005 / -0.005 / -0.010 | 1.04 / 1.72 | 0.380 |

Every comparator target holds at every crossing, and the release glitch is 0 ns everywhere.

## Bias, divider, control and steer

Bench blocks. Its latch rigs run at fixed 1.1 V and 1.3 V, so the latch shift is the same at both slow crossings. This table was made before the latch's PMOS stacks were swapped (control note on charge sharing), after which the latch shift at typical is 0.39 ns (blocks bench, signoff sim).

| Crossing | Current bias / divider / control (uA) | IBC / tail (nA) | Tap ratio Y / VL / VH | Set / reset delay (ns) | Latch shift (ns) | Power-down bias / divider / control / steer (nA) | SENSE leakage (pA) |
|---|---|---|---|---|---|---|---|
| slow, 1.1 V | 0.279 / 0.418 / 0.218 | 186.0 / 47.5 | 0.1493 / 0.4976 / 0.7463 | 0.83 / 0.80 | 0.70 | 0.043 / 0.005 / 0.022 / 0.107 | 4.4 |
| slow, 1.3 V | 0.283 / 0.498 / 0.220 | 188.7 / 47.9 | 0.1498 / 0.4994 / 0.7490 | 0.51 / 0.38 | 0.70 | 0.044 / 0.009 / 0.032 / 0.163 | 5.2 |
| fast, 1.1 V | 0.292 / 0.505 / 0.346 | 194.6 / 49.0 | 0.1497 / 0.4989 / 0.7483 | 0.39 / 0.37 | 0.34 | 0.184 / 0.019 / 0.223 / 0.224 | 19.7 |
| slow_rc_low | 0.279 / 0.558 / 0.217 | 186.0 / 47.5 | 0.1490 / 0.4967 / 0.7451 | 0.82 / 0.77 | 0.68 | 0.042 / 0.007 / 0.024 / 0.121 | 4.4 |
| fast_rc_high | 0.295 / 0.447 / 0.369 | 197.1 / 49.4 | 0.1499 / 0.4996 / 0.7494 | 0.27 / 0.27 | 0.34 | 0.186 / 0.024 / 0.278 / 0.252 | 12.1 |
| typical_rc_low | 0.287 / 0.584 / 0.221 | 191.1 / 48.4 | 0.1497 / 0.4990 / 0.7485 | 0.46 / 0.38 | 0.41 | 0.050 / 0.013 / 0.038 / 0.193 | 4.8 |
| typical_rc_high | 0.287 / 0.437 / 0.222 | 191.1 / 48.4 | 0.1498 / 0.4992 / 0.7489 | 0.46 / 0.39 | 0.42 | 0.050 / 0.010 / 0.033 / 0.180 | 4.8 |

The divider draws up to 0.584 uA with low-resistance poly, over its 0.5 uA budget (divider current note). No row is judged there, and the power row holds at typical.

## Not run

The whole oscillator with the drawn conveyor has not been run at these crossings. On the three corners and fast_rc_high it misses the first-edge and supply rows at slow (extracted conveyor note), so the slow crossings are the first to run once that is mended.
