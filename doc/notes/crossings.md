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

The tables below are from one `make crossings` run on the tree of commit 3c1be8d (N78 and X3 kick caps at 14 um), which runs `signoff sim sweeps/crossings.toml BENCH --corner NAME [--at vdd=X] --samples 0` for each bench and crossing, for example `signoff sim sweeps/crossings.toml loop --corner slow --at vdd=1.3 --samples 0`. It took 8 min 51 s with six runs at a time. The conveyor is the drawn one, extracted (capacitance only), in every bench that holds it (ccii, loop, osc, wakeup); the other blocks are schematic, and there is no mismatch. The sign-off labels these figures "on the schematic" (pending item extracted_label).

## Failures found and mended

Two crossings failed on the first cut, and both now hold as rows of the sign-off:

- At ff, 1.3 V, 70 C with R and C high the start-up kick overdrove the conveyor, and the second period came out 67% long. The crossing is kept as the project corner fast_rc_high, where every row is judged (conveyor start-up crossing note).
- At ss, 0 C, 1.3 V the conveyor loop had 54.1 degrees of phase margin. The project row phase_margin_supply now holds it at 1.1 and 1.3 V at every corner (conveyor phase margin over supply note).

## Conveyor

Benches ccii, loop and wakeup, extracted conveyor. The phase margin is the worst of 2 and 20 pF at the crossing's supply; the project row phase_margin_supply covers 1.1 and 1.3 V at every corner of the sign-off.

| Crossing | startup_us | x_peak_pct | x_offset_mv | Z+ / Z- ratio shift | phase margin | first_edge_us | second_period_error_pct |
|---|---|---|---|---|---|---|---|
| slow, 1.1 V | 18.91 | 115.3 | -0.78 | -0.133 / 0.084% | 63.3 deg | 17.86 | 0.071 |
| slow, 1.3 V | 9.39 | 114.2 | -0.20 | -0.131 / 0.084% | 61.2 deg | 11.19 | 0.020 |
| fast, 1.1 V | 14.29 | 104.6 | 0.22 | 0.017 / 0.070% | 70.6 deg | 8.04 | 0.249 |
| slow_rc_low | 21.31 | 125.1 | -0.83 | -0.285 / 0.111% | 64.5 deg | 19.11 | 0.278 |
| fast_rc_high | 11.19 | 167.5 | 0.66 | 0.114 / 0.064% | 64.8 deg | 8.19 | 0.048 |
| typical_rc_low | 13.50 | 107.7 | -0.09 | -0.111 / 0.080% | 66.1 deg | 10.31 | 0.033 |
| typical_rc_high | 12.69 | 114.0 | -0.09 | 0.006 / 0.062% | 62.6 deg | 10.29 | 0.007 |

At slow_rc_low the Z+ ratio shift, -0.285%, misses the project's 0.15% stretch row ccii_ratio_zp (the schematic gave -0.218%); it is a DC figure that the kicks do not touch. The first edge leaves 0.9 us of margin at slow_rc_low and 2.1 us at slow. X peaks at 167% of its final value at fast_rc_high, where the second period is still within 0.05%.

## Whole oscillator

Bench osc at 10 pF, extracted conveyor. Every period and power row holds at every crossing.

| Crossing | period (us) | duty (%) | window (% of VDD) | SENSE min / max (V) | power (uW) |
|---|---|---|---|---|---|
| slow, 1.1 V | 6.884 | 48.2 | 28.20 | 0.525 / 0.835 | 7.53 |
| slow, 1.3 V | 6.825 | 48.2 | 29.67 | 0.610 / 0.995 | 9.99 |
| fast, 1.1 V | 5.416 | 48.4 | 31.09 | 0.507 / 0.849 | 9.21 |
| slow_rc_low | 5.135 | 48.3 | 28.17 | 0.524 / 0.834 | 8.93 |
| fast_rc_high | 7.240 | 48.2 | 32.56 | 0.585 / 1.008 | 10.35 |
| typical_rc_low | 5.224 | 48.3 | 30.28 | 0.558 / 0.922 | 10.38 |
| typical_rc_high | 7.010 | 48.3 | 30.22 | 0.559 / 0.922 | 8.72 |

The supply, INL and power-down benches were not run at the crossings; they run at the four corners of the sign-off.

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

Bench blocks, after the latch's PMOS stacks were swapped (control note on charge sharing). Its latch rigs run at fixed 1.1 V and 1.3 V, so the latch shift is the same at both slow crossings.

| Crossing | Current bias / divider / control (uA) | IBC / tail (nA) | Tap ratio Y / VL / VH | Set / reset delay (ns) | Latch shift (ns) | Power-down bias / divider / control / steer (nA) | SENSE leakage (pA) |
|---|---|---|---|---|---|---|---|
| slow, 1.1 V | 0.279 / 0.418 / 0.219 | 186.0 / 47.5 | 0.1493 / 0.4976 / 0.7463 | 0.76 / 0.87 | 0.66 | 0.043 / 0.005 / 0.019 / 0.107 | 4.4 |
| slow, 1.3 V | 0.283 / 0.498 / 0.220 | 188.7 / 47.9 | 0.1498 / 0.4994 / 0.7490 | 0.47 / 0.43 | 0.66 | 0.044 / 0.009 / 0.028 / 0.163 | 5.2 |
| fast, 1.1 V | 0.292 / 0.505 / 0.364 | 194.6 / 49.0 | 0.1497 / 0.4989 / 0.7483 | 0.36 / 0.43 | 0.34 | 0.184 / 0.019 / 0.221 / 0.224 | 19.7 |
| slow_rc_low | 0.279 / 0.558 / 0.218 | 186.0 / 47.5 | 0.1490 / 0.4967 / 0.7451 | 0.75 / 0.84 | 0.64 | 0.042 / 0.007 / 0.020 / 0.121 | 4.4 |
| fast_rc_high | 0.295 / 0.447 / 0.390 | 197.1 / 49.4 | 0.1499 / 0.4996 / 0.7494 | 0.25 / 0.30 | 0.33 | 0.186 / 0.024 / 0.275 / 0.252 | 12.1 |
| typical_rc_low | 0.287 / 0.584 / 0.222 | 191.1 / 48.4 | 0.1497 / 0.4990 / 0.7485 | 0.43 / 0.42 | 0.38 | 0.050 / 0.013 / 0.034 / 0.193 | 4.8 |
| typical_rc_high | 0.287 / 0.437 / 0.223 | 191.1 / 48.4 | 0.1498 / 0.4992 / 0.7489 | 0.44 / 0.43 | 0.41 | 0.050 / 0.010 / 0.030 / 0.179 | 4.8 |

The divider draws up to 0.584 uA with low-resistance poly, over its 0.5 uA budget (divider current note). No row is judged there, and the power row holds at typical.

## Listed misses

Two block targets miss at the crossings, and both stay in the pending list under crossings: the divider current with low-resistance poly (0.584 uA against a 0.5 uA budget) and the Z+ ratio shift at slow_rc_low (-0.285% against the 0.15% stretch row). No row of the specification misses at any crossing in this run.

## With the start-up aid and the wake timer

The kicks were replaced by a start-up aid that ends on the sensed pair bias, PD is stretched by about 1 us, and a wake timer holds OUT low for about 13 us (conveyor start-up aid note). `BENCHES="wakeup ccii loop osc" JOBS=6 bash sweeps/crossings.sh` on the tree of commit 915c825 gave the table below, with the extracted conveyor in every bench and no mismatch. The aid's end and the 1% settle time of X come from the ccii bench, which drives PD directly, the phase margin is the worst of 2 and 20 pF at 1.1 and 1.3 V (phase_margin_supply), and the wake figures are the worst over the first release and the 100 ns, 4 us and 60 us pulses.

| Crossing | aid ends | X within 1% | phase margin | first edge, 10 pF | second period, 10 pF | first edge, 2 pF | second period, 2 pF |
|---|---|---|---|---|---|---|---|
| slow, 1.1 V | 1.69 us | 16.5 us | 64.8 deg | 16.14 us | 0.160% | 16.83 us | 0.296% |
| slow, 1.3 V | 1.16 us | 14.8 us | 62.8 deg | 19.69 us | 0.038% | 16.93 us | 0.383% |
| fast, 1.1 V | 1.12 us | 13.1 us | 69.1 deg | 13.85 us | 0.047% | 11.94 us | 1.013% |
| slow_rc_low | 1.56 us | 13.4 us | 63.8 deg | 14.77 us | 0.350% | 12.88 us | 0.685% |
| fast_rc_high | 1.12 us | 14.6 us | 65.2 deg | 19.18 us | 0.110% | 16.39 us | 0.327% |
| typical_rc_low | 1.03 us | 12.2 us | 65.1 deg | 14.24 us | 0.191% | 12.43 us | 0.211% |
| typical_rc_high | 1.27 us | 15.2 us | 63.7 deg | 15.28 us | 0.110% | 15.95 us | 0.331% |
At ff, 1.1 V, 70 C the second period at 2 pF misses the 1% of its project row by 0.013 points, because the timer ends earliest at the low supply (pending item wake_fast_low_supply). At ss, 1.3 V, 0 C the first edge at 10 pF is 19.69 us, the thinnest margin to the 20 us row, because the timer ends latest at the high supply. The osc bench met the period row at every crossing, and the only other miss is the older stretch target ccii_ratio_zp at slow_rc_low (-0.218%).

## With the RC wake timer and the SENSE hold

The wake timer is now an RC of res_high_po and an lvt gate, and a second RC holds SENSE at VSS for about half of it after release (notes on the first edge against the conveyor's settling and on the timer's discharge switch). The wake and wakeup benches were run at the four corners and the five crossings, at 10 pF and 2 pF, with the extracted conveyor and well junctions of the p-well to deep n-well model, on the tree of commit 61542f0, and the wake bench on that of commit 6dad6f4 with the same cells (`signoff sim signoff/pitcap.toml wakeup --corner NAME --samples 0 [--at csense=2p]` and `signoff sim sweeps/crossings.toml wakeup --corner NAME [--at vdd=X] --samples 0 [--at csense=2p]`). The wake figures are the worst over the first release and the 100 ns, 4 us and 60 us pulses. The hold and the timer run from the end of the stretched power-down, and the stretch comes from the wake bench.

| Corner or crossing | stretch | hold | timer | first edge, 10 pF | second period, 10 pF | first edge, 2 pF | second period, 2 pF |
|---|---|---|---|---|---|---|---|
| typical | 1.26 us | 6.57 us | 12.39 us | 16.25 us | 0.039% | 14.82 us | 0.146% |
| slow | 1.46 us | 7.66 us | 14.41 us | 18.18 us | 0.016% | 16.75 us | 0.139% |
| fast | 0.77 us | 5.55 us | 10.49 us | 13.73 us | 0.095% | 12.41 us | 0.010% |
| fast_rc_high | 1.26 us | 7.43 us | 14.11 us | 18.83 us | 0.089% | 17.24 us | 0.135% |
| slow, 1.3 V | 0.99 us | 7.87 us | 14.85 us | 18.31 us | 0.012% | 16.68 us | 0.182% |
| fast, 1.1 V | 0.95 us | 5.23 us | 9.88 us | 13.10 us | 0.004% | 11.97 us | 0.642% |
| slow_rc_low | 0.92 us | 5.73 us | 10.74 us | 13.20 us | 0.017% | 12.23 us | 0.735% |
| typical_rc_low | 0.98 us | 5.60 us | 10.54 us | 13.69 us | 0.057% | 12.49 us | 0.021% |
| typical_rc_high | 1.58 us | 7.49 us | 14.14 us | 18.67 us | 0.027% | 17.08 us | 0.117% |

Every wake row holds at every corner and crossing. The crossing ff, 1.1 V, 70 C now gives 0.642% at 2 pF, where the old timer missed by 0.013 points. The first edge at 10 pF leaves 1.17 us of margin at fast_rc_high and 1.33 us at typical_rc_high. The narrowest of the first two OUT pulses is at least 99.3% of the settled half period everywhere, and the 2 ns PD pulse changes the period by at most 0.12%.

## With the degenerated comparator

The comparator's core mirrors now stand on poly resistors and its preamplifier runs at 800 nA (note on random offset, fourth attempt). Its testbench, which now also times both delays through a control block to CHGB, was run on the tree of commit 8010812, schematic, without mismatch: `signoff sim sweeps/crossings.toml comparator --corner slow_rc_low,typical_rc_low,typical_rc_high --samples 0 -j 2`, and `signoff sim signoff/pitcap.toml comparator --samples 0` with `--corner slow --at vdd=1.1`, `--corner slow --at vdd=1.3` and `--corner fast --at vdd=1.1`. The shifts and delay_supply_pct are always measured between 1.1 V and 1.3 V.

| Crossing | Delay lo / hi, 2 to 20 pF (ns) | Bow lo / hi (ns) | Shift lo / hi (ns) | delay_supply_pct | Window offset (mV) | Capacitance span lo / hi (fF) | Idle / peak current (uA) | Power-down (nA) |
|---|---|---|---|---|---|---|---|---|
| slow, 1.1 V | 103.5-113.3 / 82.5-89.4 | 0.83 / 2.35 | 0.07 / 0.31 | 0.082 | -0.060 | 72 / 54 | 1.18 / 1.72 | 0.25 |
| slow, 1.3 V | 103.6-109.1 / 79.2-92.3 | 1.97 / 3.15 | 0.07 / 0.31 | 0.082 | -0.022 | 72 / 58 | 1.22 / 1.91 | 0.34 |
| fast, 1.1 V | 80.1-90.7 / 62.0-76.2 | 1.53 / 3.69 | 0.46 / 0.20 | 0.045 | -0.026 | 65 / 44 | 1.31 / 2.00 | 0.34 |
| slow_rc_low | 80.1-89.4 / 63.6-72.4 | 1.45 / 1.54 | 1.95 / 0.76 | 0.081 | -0.070 | 72 / 50 | 1.18 / 1.76 | 0.29 |
| typical_rc_low | 80.8-88.7 / 62.9-75.3 | 0.66 / 2.21 | 1.72 / 1.00 | 0.031 | -0.030 | 70 / 49 | 1.23 / 1.95 | 0.38 |
| typical_rc_high | 101.4-111.8 / 79.8-92.7 | 1.86 / 3.39 | 0.23 / 0.28 | 0.002 | -0.030 | 92 / 57 | 1.23 / 1.92 | 0.35 |

No crossing fails. Every comparator target, the delay_supply_pct row (0.20%) and the capacitance spans (0.5 pF) hold, the release glitch is 0 ns and the testbench reports no failure at any crossing. The other benches were not rerun at the crossings with this cell.

## With the chopped second stage

The conveyor's second stage is now an NMOS pair into a PMOS mirror, chopped by the latch (note on the conveyor chopper). The ccii testbench was run on the tree of commit 1b904c6 with the extracted conveyor, without mismatch: `signoff sim sweeps/crossings.toml ccii --corner slow_rc_low,typical_rc_low,typical_rc_high --samples 0`, and `signoff sim signoff/pitcap.toml ccii --samples 0` with `--corner slow --at vdd=1.3` and `--corner fast --at vdd=1.1`. The wakeup testbench ran at slow with `--at vdd=1.3` and at slow_rc_low, with the comparator of commit 3ce885a.

| Crossing | ratio_zp_shift_pct | ratio_zn_shift_pct | offset_period_shift_pct | startup_us | x_peak_pct |
|---|---|---|---|---|---|
| slow_rc_low | -0.203 | 0.106 | 0.056 | 16.66 | 133.1 |
| typical_rc_low | -0.060 | 0.079 | 0.075 | 14.15 | 115.5 |
| typical_rc_high | 0.037 | 0.063 | 0.075 | 13.06 | 113.2 |
| slow, 1.3 V | | | | 18.39 | 130.0 |
| fast, 1.1 V | | | | 11.16 | 102.6 |

| Crossing | first edge, 10 pF | second period, 10 pF | first edge, 2 pF | second period, 2 pF |
|---|---|---|---|---|
| slow, 1.3 V | 17.83 us | 0.006% | 16.98 us | 0.087% |
| slow_rc_low | 13.91 us | 0.033% | 12.54 us | 0.495% |

ccii_ratio_zp still misses its 0.15% stretch target at slow_rc_low (pending item). Every wake row holds at the two crossings run. The other crossings of the wakeup testbench (fast at 1.1 V, typical_rc_low, typical_rc_high) were not run with this cell.
