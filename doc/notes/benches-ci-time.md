# Benches: CI time

## What failed

CI's sign-off runs each bench at the four corners, the supply bench on 10 mismatch samples, the osc bench on 20, and each planted fault at every corner, on at most 8 cores. Its run time had grown to about 25 minutes, and the wake-up rows still to come add runs of their own. The comparator bench was the longest deck of all.

The table gives the wall time of each bench at the slow corner, and at fast_rc_high for the whole-oscillator benches, from `signoff sim signoff/pitcap.toml BENCH --corner slow --samples 0` on commit ea050a8. The whole-oscillator benches and the model bench ran with the extracted conveyor, and the block benches on schematics. The machine was shared with other work and ran at most two of these at once, so each time can be 20% off.

| Bench | slow | fast_rc_high |
|---|---|---|
| comparator | 306 s | 256 s |
| inl | 123 s | 155 s |
| model | 93 s | 80 s |
| supply | 83 s | 66 s |
| wakeup | 46 s | 41 s |
| osc | 35 s | 30 s |
| powerdown | 9 s | 9 s |
| ccii | 9 s | |
| loop, six points side by side | 7 s | |
| jitter | 7 s | |
| blocks | 6 s | |

## Cause

The comparator bench found each comparator's trip point from one DC sweep of 2001 points in 10 uV steps over 20 mV. Every DC point of this circuit needs dynamic gmin stepping, about 350 Newton iterations and 0.1 s at slow, so the two sweeps took over 90% of the bench. A larger iteration limit does not help: with `itl2` at 200 or 1000 every point still fell back to gmin stepping. Most of that time is device evaluation (14.3 s of 17.4 s in a plain ngspice run of the sweeps at slow), so a faster matrix solver does not help either. The model's comparator deck used a coarse and a fine sweep, 142 points for each comparator.

## Fix

In the comparator bench and in the model's comparator deck, each trip point is now found in 1 mV steps over the same 20 mV, then in 0.1 mV steps over 2.2 mV around it, and read from a last sweep in 10 uV steps over 0.25 mV. That last sweep lies on the grid of the old 10 uV sweep, so its interpolation uses the same points. It takes 70 points for each comparator.

The inl bench also stops each run 2.5 estimated periods after its settling time instead of 3. The two rising edges that it measures come within two periods of the settling time, and the half period left over covers periods up to 25% longer than the estimate (4% is the most seen, at fast_rc_high). The waveform up to the new stop is the same, so the periods are too.

Each pair of runs in the next table ran at the same time, one on commit ea050a8 and one with these changes, with `signoff sim signoff/pitcap.toml BENCH --corner slow --samples 0 -j 1`.

| Bench at slow | before | after |
|---|---|---|
| comparator | 306 s (alone) | 25 s |
| model | 67 s | 52 s |
| inl | 119 s | 114 s |

The comparator bench takes 24 s at typical and 22 s at fast_rc_high, from 287 s and 256 s. With four corners, and the model bench also run under its planted fault at every corner, the sign-off runs about 1,150 s less simulation, about a quarter of the total that the first table implies.

## Figures before and after

Comparator bench (schematic of bias, divider and comparator), `signoff sim signoff/pitcap.toml comparator --corner C --samples 0`. Every printed figure is unchanged in every printed digit at the three corners, delays, currents and release figures included.

| Corner | offset_lo_mv | offset_hi_mv | offset_window_mv, before and after |
|---|---|---|---|
| slow | 0.017582 | -0.015327 | -0.032909 |
| typical | 0.005376 | -0.004686 | -0.010062 |
| fast_rc_high | -0.015758 | 0.015013 | 0.030771 |

Model bench (conveyor extracted), `signoff sim signoff/pitcap.toml model --corner C --samples 0`. The last sweep now lies on a grid anchored at the tap minus 10 mV instead of at the coarse trip point, so the offsets move by up to 7 uV, less than one 10 uV step.

| Corner | period_error_pct before | after | model offsets, largest move |
|---|---|---|---|
| slow | 1.22491 | 1.22482 | 7 uV |
| typical | 1.33699 | 1.33701 | 3 uV |
| fast_rc_high | 1.67207 | 1.67206 | 2 uV |

The inl bench (conveyor extracted, `signoff sim signoff/pitcap.toml inl --corner C --samples 0`) gives the same seven periods, INL and gain before and after: 0.3195% of span and 0.6197 us/pF at slow, 0.3202% and 0.5544 us/pF at typical, 0.1704% and 0.6509 us/pF at fast_rc_high.

## Left as they are

The whole-oscillator benches (osc, supply, inl, wakeup) now hold most of the sign-off's time, with about 80 runs as long as the osc bench's once the three supplies of the supply bench and the mismatch samples are counted. Two ways to shorten them were tried in plain ngspice runs of the sign-off's own decks (their run.sp and cells.spice, conveyor extracted), and neither holds its figures.

A maximum step of 10 ns left the osc period at slow within 0.0001%, but the inl deck at typical read each period 3.5 to 17 ns short, which moved the INL from 0.320% to 0.357% of span. At slow the INL moved from 0.319% to 0.278%. The 5 ns step stays.

Starting from the operating point with PD low and the latch and SENSE held by `.ic` removes the release, but the period is not settled any sooner at every corner. At typical and 1.3 V, periods 2 to 5 read up to 11 ns short, and at fast_rc_high the first four alternate by 8 ns. Started that way and measured from 16 us, the supply bench gave 0.732% at typical against 0.665% (`signoff sim signoff/pitcap.toml supply --corner typical --samples 0` on the changed deck). After release from power-down, the period at fast_rc_high still drifts by about 3 ns until 40 us, so the settling times of the osc, supply and inl benches stay as they are (note on the settled period taken too early).

Taken one at a time, the settled periods of these runs scatter by 2 to 4 ns from cycle to cycle at 2 pF and at fast_rc_high. Any change to which cycles are measured moves the INL by up to 0.05% of span for that reason alone.
