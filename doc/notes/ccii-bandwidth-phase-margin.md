# Conveyor: phase margin lost when the pair current was doubled

## What failed

To raise the loop bandwidth for a faster wake-up, M1 and M2 were widened to W=40 (twice MR, so 400 nA each), RS3 and RS4 were halved to 0.5 Mohm, and the second stage was scaled to match (RS9 to RS11 at 1 Mohm, RS7 and RS8 at 0.5 Mohm, M19S at half width). The unity gain rose from 50 kHz to 136 to 152 kHz, but the phase margin fell to 20 degrees at typical, 19 at slow and 25 at fast, and startup_us got worse (22.7 us at typical, over 36 us at slow). These are schematic figures from signoff sim, ccii and loop benches, on a private copy of the tree.

## Cause

Halving the load degeneration doubles the effective body transconductance of the crossed-body loads, so gmb R moves toward 1 and the D1 and D2 pole falls near the new unity gain. This is the same mechanism as in the note on the slow-corner phase margin.

## Fix

None kept. The cell keeps the original pair and loads, with Cc at W=L=8 for a unity gain of 81 to 88 kHz and at least 63 degrees. More bandwidth needs a lower D1 and D2 impedance or less gate load on those nodes (M9 and M10 are W=40, L=4), not more pair current alone.
