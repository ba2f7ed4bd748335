# Conveyor: slow wake-up

## What failed

In the first cut, PD was released at 2 us in the conveyor bench and X reached 99% of its settled value 23 us later at typical, 25 us at slow and 23 us at fast (signoff sim, ccii bench, schematic).

## Cause

Three delays added up, seen in private transient runs of the bench deck:

- IBC charged the gates of MR, M1 and M2 from 0 V with the 200 nA of the bias block.
- N78 and NAB, the gates of the second-stage and class-AB mirrors (over 2 pF on N78), charged from VSS on about 100 nA.
- X3 slewed about 0.6 V down from its power-down clamp on the second-stage current, through Cc and the three pull-up gates.

While IBC was still low, the pair drew no current and D1, D2 and G34 floated up to 0.35 V above VDD, which then had to discharge before the second stage could work.

## Fix

A start-up kick was added. Two small inverters make KICK (rising at release) and KICKB (falling at release) from PD, and MIM caps from them carry IBC, N78, NAB, G34, X3 and VC most of the way to their operating points in about 50 ns. The caps hold no charge in power-down and the inverters draw no static current, so the power-down row is unchanged (6.8 nA for the whole macro at fast, signoff sim, powerdown bench, schematic). N78 was also made smaller (M7 and M8 at W=4, L=4), because its degeneration now carries the matching.

| Corner | X within 1% after release (ccii bench) | first edge (wakeup bench) |
|---|---|---|
| typical | 13.2 us | 8 to 10 us, see below |
| slow | 17.3 us | 17.9 us |
| fast | overshoots at 0.5 us, settles near 10 us | about 5.6 us, see below |

These are schematic figures from signoff sim (ccii and wakeup benches). At typical and fast, the wakeup bench now reports an edge a few nanoseconds after release, so its first_edge_us and second_period_error_pct are not usable there. The glitch has its own note. With the two glitch edges skipped, a private run of the wakeup deck at fast gave its first real edge 5.6 us after release and a second full period 0.41% from the settled period.

## Settle time printed by the bench

The conveyor bench now prints startup_us, the time from the fall of PD to the last sample of X outside a 1% band around its final value (the average over 38 to 40 us). The first crossing of 99%, used for the table above, hides the overshoot and the later dip. Measured this way the cell above took 13.2 us at typical, 21.7 us at slow and 8.7 us at fast.

## Second change

The loop's unity gain was near 50 kHz, so its closed-loop time constant was about 3 us and the last few percent took about 10 us at every corner. Cc was cut from W=L=16 to W=L=8, which raises the unity gain to 81 to 88 kHz. The kick cap on VC was removed, because VC follows U and NAB by itself and the kick made it overshoot to 0.41 V (final 0.30 V at typical) before settling. Smaller single changes were also run and left out: a wider KICK pull-up, a larger kick on X3 or IBC, no kick on G34. None moved the worst corner by more than 3 us.

| Corner | startup_us | phase margin, 2 pF / 20 pF |
|---|---|---|
| typical | 11.7 us | 65.5 / 65.4 deg |
| slow | 13.6 us | 63.3 / 63.3 deg |
| fast | 11.0 us | 69.6 / 69.5 deg |

These are schematic figures from signoff sim (ccii and loop benches). The Z ratios, the offset and the power-down current did not change.

## Still open

The target of about 5 us (3 us preferred) is missed at every corner. With a unity gain near 85 kHz, 1% takes about 9 us of linear settling alone, so about 250 kHz with 60 degrees would be needed. Raising the first-stage current for that lowered the phase margin (see the note on conveyor bandwidth). At the slow corner X3 also slews on about 100 nA of second-stage current, because the 2 Mohm source resistors of M9 and M10 cap that current. A slew boost that conducts only while X is far from Y, or a kick on X3 whose step follows the pull-up Vsg over the corners, is the next step.

In the transient, the Z currents read through the bench's held sources seemed to drift by about 1% between 20 and 60 us at fast while X, X3 and the drain currents of M21 and M23 were steady. A private run of the bench deck at fast that saved every node shows the cause: the current through the held ZP source alternates by about 5% from one time step to the next (trapezoidal ringing), while every node voltage is steady from 40 us on. Its average matches the DC ratio, so you should average that current over a window before you read it. The bench still prints no Z settle time.

## Overshoot at the fast corner

The wakeup bench missed its second-period row at fast (1.33%, against 0.25% at typical and about 0.2% at slow). The kicks overshot. In private runs of the conveyor bench deck, X peaked at 279%, 186% and 270% of its final value at typical, slow and fast. At fast, X3 landed 170 mV below its final level and N78 landed 0.89 V against 0.58 V, so the X3 pull-down stayed strong for about 2 us. Z+ then charged SENSE about three times too fast, and the first edge came 2.3 us after release, while the conveyor was still settling.

The fix resizes three kick caps. N78 goes from 16 by 16 to 10 by 10 um and X3 from 17 by 17 to 12 by 12 um, so neither node is kicked past its final level at fast. IBC goes from 27 by 27 to 32 by 32 um. At slow the pair current was the late quantity, because IBC landed near 0.42 V against 0.51 V and G34 waited on it. The conveyor bench now also prints x_peak_pct, the largest X after release over its final value.

| Figure | typical | slow | fast |
|---|---|---|---|
| x_peak_pct, before | 279 | 186 | 270 |
| x_peak_pct | 109.8 | 111.5 | 112.0 |
| startup_us, before | 11.6 | 13.6 | 11.0 |
| startup_us | 8.6 | 12.6 | 7.3 |
| first_edge_us, before | 5.85 | 8.21 | 2.34 |
| first_edge_us | 10.0 | 14.8 | 7.34 |
| second_period_error_pct, before | 0.0005 | 0.24 | 1.33 |
| second_period_error_pct | 0.029 | 0.043 | 0.121 |
| phase margin, worst of 2 pF and 20 pF, before | 65.4 | 63.3 | 69.5 |
| phase margin, worst of 2 pF and 20 pF | 57.9 | 55.9 | 62.3 |
| supply period_shift_pct, before | 0.63 | 0.95 | 0.31 |
| supply period_shift_pct | 0.75 | 0.92 | 0.41 |

These are schematic figures from signoff sim (ccii, wakeup, loop and supply benches, `--samples 0`). The supply row moved by up to 0.12 points at typical and fast, probably because X3, with less load, takes a larger step from each switch edge of Z+. The mismatch run for the random offset was not repeated. The Z ratios, the offset, the supply current and the power-down current at the operating point did not change, because the kick caps carry no charge in power-down and no current once settled.

Other changes were run on private copies and left out:

- Smaller X3 kick alone (0, 5, 8, 10 and 12 um). The fast overshoot stayed between 28% and 87%, because N78 still overshot. Without an X3 kick, X at slow stayed near zero for 6 us.
- A low-threshold PMOS diode on X3, switched in for about 1 us after release by an RC window from KICKB. It held the fast peak to 147% at best, because the overshooting N78 kept pulling X3 down through the window.
- An always-present high-threshold PMOS from VDD to X3 gated by D2. It conducted too little to matter.
- A fixed 12 by 12 um MIM from X3 to VDD to give back the load of the old kick cap. It took the slow phase margin back to 59.2 degrees, but the smaller kick ratio then held X near zero for over 8 us at slow.

## Still open

The overshoot is now about 10% to 12% at every corner, not a few percent, and X settles within 0.3% only 8 us (fast) to 17 us (slow) after release. The wakeup row is met because the first edge now comes later. At slow it is 14.8 us, against the 20 us limit. The phase margin at slow is 55.9 degrees, against the 55 of the specification and the 60 design target, because X3 lost part of its load with the smaller kick cap. A kick whose size follows the bias levels over the corners (the needed X3 step is 0.48 V at fast and 0.71 V at slow, while a cap kick scales with VDD the other way) is the next step, and it would also let X3 keep its load.
