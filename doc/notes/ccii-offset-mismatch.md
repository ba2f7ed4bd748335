# Conveyor: random X-to-Y offset

## What failed

With the first cut, the conveyor bench gave a sigma of 8.8 mV for x_offset_mv over 20 mismatch samples at typical (signoff sim, ccii bench, `--samples 20`, schematic), against a target of about 1.5 mV.

## Cause

A DC sensitivity run (ngspice `.sens` on V(X,Y) with a 0 V source in series with every gate, weighted by the kit's threshold mismatch for each device size) split the first cut's 7.8 mV as follows: the loads M3 and M4 gave 3.9 mV each, because gm3/gmb1 is about 3.2 in weak inversion and low-threshold PMOS match poorly. The second-stage inputs M9 and M10 gave 2.9 mV each, since the first stage had a gain under 1. The pair gave 2.4 mV each and the N78 mirror 0.8 mV each.

You cannot shrink the loads' share with area alone. The extra gate and body capacitance on D1 and D2 would pull the first-stage pole under the loop's unity gain.

## Fix

- The loads have 1 Mohm source resistors (RS3, RS4), so their gm, and their threshold error, is divided by about 7. Poly resistors of that size match to about 0.1%.
- M9, M10 and M11 are half-size copies of M3 with 2 Mohm source resistors, so they still copy half of the load current at every corner and their own threshold error is divided the same way.
- M7 and M8 have 1 Mohm source resistors.
- MR, M1 and M2 are W=20, L=20.
- R1 and R2 are 1 Mohm, which sets the first-stage gain near 2. At 2 Mohm the phase margin fell to about 30 degrees (see the note on degenerated loads).

The crossed bodies and R1 and R2 are kept. The degeneration also divides the body feedback, so gmb R of the loads is now about 0.2 at typical. Each load's body junction is forward-biased by 272 mV at typical and 374 mV at slow (ccii bench, load_forward_mv).

| Figure (typical, 20 samples) | First cut | Now |
|---|---|---|
| x_offset_mv sigma | 8.8 mV | 1.72 mV |
| I(ZP)/I(X) sigma | about 3% | 2.5% |
| I(ZN)/I(X) sigma | about 3% | 2.9% |

These are schematic figures from signoff sim, ccii bench, `--samples 20`. The sensitivity run predicts 2.05 mV for this cell.

## Still open

The sigma is slightly above 1.5 mV. The sensitivity run gives the pair and the loads about 0.6 mV each and the N78 mirror 0.4 mV each. The next levers are M7 and M8 back at W=8, L=8 (at the cost of N78 wake-up) and a larger pair. The Z ratio spread comes from the W=8, L=4 low-threshold pull-ups and is trimmed with the gain.

A later run with M7 and M8 at W=8, L=8 (the smaller Cc of the start-up note in place) gave a sigma of 1.57 mV over the same 20 samples, a phase margin of 64.8 degrees at slow, and startup_us of 13.0, 14.3 and 11.0 us at typical, slow and fast (signoff sim, ccii and loop benches, schematic, private copy of the tree). It was not taken, because it slows the wake-up by about 1 us and still misses 1.5 mV.
