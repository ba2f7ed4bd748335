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

## Still open

X reaches about 94% of its final value within 3 us at typical, but the last few percent take about 10 us more. The cascode gate VC and the common-mode node G34 of the loads both settle with time constants of several microseconds. At the slow corner the X3 kick is too small and X3 slews for about 10 us. A slew boost in the second stage, or kick sizes that track the corner, would be needed to reach about 5 us at every corner.
