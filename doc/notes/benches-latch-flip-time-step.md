# Benches: false latch flip from a long time step

## What failed

After the latch stacks were swapped (note on latch charge sharing), the INL sweep at typical with the extracted conveyor read 0.397 us at 2 pF, against 2.23 to 11.65 us from 3 to 20 pF, so the INL row gave 10.8% of span (`.ci/run` at commit 63b342f, and again with `signoff sim signoff/pitcap.toml inl --corner typical --samples 0`).

## Cause

A plain ngspice run of the sign-off's own inl deck at 2 pF (its run.sp and cells.spice, with the sign-off's .spiceinit), with the latch nodes Q, QB, RST1, RST2 and SET1 and both comparator outputs saved, showed the event. HI rose at 34.235 us and the latch reset normally. At 34.413 us HI was still 1.24 V, Q was low and QB high; the next accepted time point, 4.4 ns later, had HI at 0.01 V, Q at 1.13 V and QB at 0.02 V. LO stayed under 3 mV the whole time, so no input set the latch. Every node also alternated by about 2 mV from one time point to the next, the mark of trapezoidal ringing.

The same deck gave no false cycle in 40 us when only the integration settings changed:

| Setting (2 pF, typical, 0 to 40 us) | periods after 20 us | run time |
|---|---|---|
| default, maximum step 5 ns | 1.671 to 1.681 us, and one 0.397 us | 14 s |
| maximum step 2 ns | 1.673 to 1.681 us | 35 s |
| trtol=1 | 1.667 to 1.682 us | 24 s |
| reltol=1e-4 | 1.675 to 1.685 us | 22 s |
| Gear integration | 1.658 to 1.670 us | 16 s |

So within one long step across the comparator edge Newton settled the bistable latch in its other state. The circuit itself holds: Q is held low by XRSTN2 and XRSTN3 while QB is high, whatever HI does.

## Fix

The bench fixture shared by the whole-oscillator benches (osc, supply, inl, wakeup, powerdown) now sets `.option reltol=1e-4`. Gear was not taken, because it damps the ramp and read the period 0.8% short here, and it was dropped once before (note on the extracted conveyor). The device netlists are unchanged.

| Figure, extracted conveyor, typical | before | after |
|---|---|---|
| period at 2 pF | 0.397 us (false cycle) | 1.679 us |
| INL | 10.78% of span | 0.31% of span |
| gain | 0.625 us/pF (from the false point) | 0.554 us/pF |
| inl bench run time | 133 s | 161 s |

Both columns are from `signoff sim signoff/pitcap.toml inl --corner typical --samples 0`; the after column ran beside a second run with trtol=1 (0.33% of span, 156 s). The gain row is met at typical (0.54 to 0.66 us/pF), 0.014 us/pF above its lower limit.
