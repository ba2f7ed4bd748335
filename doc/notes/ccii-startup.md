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

In the transient, the Z currents read through the bench's held sources keep drifting by about 1% between 20 and 60 us at fast while X, X3 and the drain currents of M21 and M23 are steady. The cause was not found, so the bench prints no Z settle time.
