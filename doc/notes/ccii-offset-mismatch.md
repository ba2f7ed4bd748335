# Conveyor: random X-to-Y offset

## What fails

Twenty mismatch samples of the conveyor bench at typical (signoff sim, ccii bench, `--samples 20`, schematic) give a sigma of 8.8 mV for x_offset_mv, against a target of about 1 mV. I(ZP)/I(X) and I(ZN)/I(X) have a sigma of about 3%. This is still open.

## Cause

The kit's threshold mismatch is 3.4 mV um for nfet_01v8 and 10.9 mV um for pfet_01v8_lvt. Referred to Y, the pair's threshold difference is multiplied by gm/gmb (3.6 in simulation) and the loads' difference by gm3/gmb1 (3.2). With the present areas (M1 and M2 at 25 um², M3 and M4 at 80 um²) the pair alone gives about 3.4 mV and the loads about 5.5 mV, and the low-threshold second stage adds a few mV more. The Z ratios follow the 32 um² low-threshold pull-ups.

## Next steps

About 1 mV needs roughly 80 times the present pair and load area. That gate area loads D1, D2 and IBC, which costs phase margin and wake-up time in this topology, so the area increase must come together with the start-up and compensation changes in the other conveyor notes.
