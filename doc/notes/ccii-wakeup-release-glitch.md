# Whole oscillator: output edges at the instant of release

## What fails

In the wakeup bench at typical and fast, OUT rises about 4 to 16 ns after PD falls, and again about 50 ns later, before SENSE has left 0 V. The bench takes the first of these as the first edge, so it prints first_edge_us = 0.016 at typical and 0.0038 at fast. Its second period is then taken across the real first edge, and it prints 65% at typical and 9.6% at fast (signoff sim, wakeup bench, schematic). The osc and supply benches count these edges too, so their third and fourth rising edges fall on the first real period. The slow corner shows no glitch.

## Cause

Both comparator outputs (LO and HI) go high for a few tens of nanoseconds at release, while VL and VH are still rising from VSS with the divider. HI resets the latch for that time. A private run of the same deck at fast with the first-cut conveyor shows the same edges, so the conveyor does not cause them. The comparator cell was being changed in the tree during these runs.

## Fix

Not fixed in the conveyor. The comparator or the control block must hold HI inactive, or keep the latch in the charge state, until the divider taps have settled. With the two glitch edges skipped, a private run of the wakeup deck at fast gave the first real edge 5.6 us after release and a second full period 0.41% from the settled period.
