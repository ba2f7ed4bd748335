# Conveyor: phase margin at the top of the supply range

## What failed

At ss, 0 C and 1.3 V the conveyor loop gave 54.1 degrees at 2 pF and 54.05 degrees at 20 pF, against the 55 degrees of the specification (signoff sim, loop bench, schematic, `--corner slow --at vdd=1.3`). The slow corner's own 1.1 V gave 56.0 and 55.9 degrees, so the locked row passed while the loop was not stable with margin over the supply range.

## Cause

The first-stage and second-stage currents run through degeneration resistors from VDD, so they rise with the supply. The unity gain then moves from 104.5 kHz at 1.1 V to 115.5 kHz at 1.3 V at the slow corner, closer to the D1 and D2 pole. Cc had been cut to 8 by 8 um to speed up the wake-up.

## Fix

Cc (XCC, X3 to X) was raised from 8 by 8 um to 10 by 10 um. The unity gain at the slow corner and 1.3 V falls to 98.8 kHz. The project row phase_margin_supply holds the loop to 55 degrees at 1.1 V and 1.3 V, at 2 pF and 20 pF, at every corner.

| Corner | phase margin, worst of 2 and 20 pF, 1.1 V / 1.3 V, before | after |
|---|---|---|
| typical | 58.9 / 56.9 deg | 62.1 / 60.3 deg |
| slow | 55.9 / 54.1 deg | 59.3 / 57.6 deg |
| fast | 64.3 / 62.3 deg | 67.1 / 65.3 deg |
| fast_rc_high | 60.7 / 58.7 deg | 64.0 / 62.2 deg |

These are schematic figures from `signoff sim signoff/pitcap.toml loop --corner NAME --at vdd=1.1,1.3 --samples 0`. A 9 by 9 um Cc gave 55.8 degrees at the slow corner and 1.3 V (private copy, same bench), too close to the row.

## Side effects

The larger Cc slows the wake-up at the slow corner by about 2.5 us, which the start-up crossing note accounts for. The supply row at the slow corner moved from 0.851% to 0.978% (signoff sim, supply bench, `--corner slow --samples 0`), so it keeps only 0.02% of margin there. That margin must be watched by any later change to the load on X3.
