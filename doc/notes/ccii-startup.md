# Conveyor: slow wake-up

## What fails

In the conveyor bench, PD is released at 2 us and X reaches 99% of its settled value 23 us later at typical, 25 us at slow and 23 us at fast (signoff sim, ccii bench, schematic). The target for the conveyor is about 3 us. This is still open.

## Cause

Three delays add up, seen in private transient runs of the bench deck at the fast corner:

- IBC charges the gates of MR, M1 and M2 from 0 V with the 200 nA of the bias block, about 1 us with W=5, L=5 (it was 4 us at W=10, L=10).
- When Y rises from 0 V, the p-wells of MR and M1 couple D1 and D2 above VDD, and the D nodes return only through the pair current. The self-cascoded second stage is starved while D1 and D2 sit within 0.15 V of VDD.
- X3 starts at VDD (its power-down clamp) and must slew about 0.5 V through Cc (1 pF) and the three pull-up gates with the second-stage current of about 100 nA.

## Next steps

A start-up aid that presets X3 and the D nodes near their operating points at release, or a slew boost in the second stage, must be added without losing the phase margin. Until then the first-edge row of the oscillator carries most of this delay.
