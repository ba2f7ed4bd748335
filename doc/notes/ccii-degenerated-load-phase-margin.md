# Conveyor: phase margin lost with degenerated loads

## What failed

When source resistors were first added to the loads and the second stage, R1 and R2 were raised to 2 Mohm for first-stage gain. In private loop-bench runs (signoff sim on a scratch copy of the tree, schematic, csense 2 pF) the phase margin fell to 29 degrees at typical, 27 at slow and 35 at fast. The DC gain rose to 68 dB.

## Cause

The degeneration divides the body feedback of the loads, but the D1 and D2 nodes still see R1 and R2 and the gate load of the second stage. At 2 Mohm the first-stage pole moved down to near the loop's unity gain.

## Fix

R1 and R2 are 1 Mohm. The loop then gives 73 degrees at typical, 72 at slow and 76 at fast, with unity gain near 50 kHz (signoff sim, loop bench, schematic, csense 2 pF and 20 pF). The kick caps on X3 and G34 load those nodes and account for part of the lower unity gain, against 93 kHz in the first cut.
