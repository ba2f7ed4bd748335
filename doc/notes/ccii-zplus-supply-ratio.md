# Conveyor: Z+ ratio moves with supply

## What failed

With Z held at 0.625 VDD, I(ZP)/I(X) in the first cut changed by 0.40% at typical, -0.32% at slow and 0.52% at fast between 1.1 V and 1.3 V, against 0.15% (signoff sim, ccii bench, schematic).

## Cause

The Z+ pull-up M21 has no cascode, so its drain-source voltage is 0.375 VDD and grows by 75 mV over the supply range. The cascode gate VC of the X branch sat a fixed voltage below VDD, so M14 kept a nearly constant drain-source voltage.

## Fix

VC is now made by a resistor RC (1.6 Mohm) and a diode M15 from VDD, fed by two sinks. M19, on the Z- mirror gate, carries a current that follows 0.15 VDD / RX, so its share of the drop across RC scales with VDD and is ratiometric in the resistor corner. M19S, on NAB, carries a steady current. The mix sets the drain-source change of M14 over supply close to that of M21.

A first version with all the RC current from M19 overshot to -0.45% at typical and -0.66% at slow. With RC halved instead, M14 was pushed near triode and the ratio moved by -7%.

| Corner | ratio_zp_shift_pct | ratio_zn_shift_pct |
|---|---|---|
| typical | 0.092 | 0.059 |
| slow | 0.052 | 0.072 |
| fast | 0.119 | 0.063 |

These are schematic figures from signoff sim, ccii bench. In the mismatch run at typical, the Z+ shift has a sigma of 0.15% over 20 samples, so single dies can still reach 0.3%.

## Retune of the RC share

M19 is now W=1.6 and M19S W=3.6, so more of the current in RC follows I(X). On the conveyor bench with Z held at 0.625 VDD, the ratio moves less at typical and fast and more at slow, with the sign reversed. In the oscillator, where ZP drives SENSE, an earlier private run measured the drift at slow at 0.09% instead of 0.23%, and the supply bench improves at every corner (see the note on the supply row).

| Corner | ratio_zp_shift_pct | ratio_zn_shift_pct |
|---|---|---|
| typical | -0.020 | 0.062 |
| slow | -0.095 | 0.076 |
| fast | 0.029 | 0.066 |

These are schematic figures from signoff sim, ccii bench. The offset and the power-down current did not change. The phase margin (63.4 deg at least, loop bench) and startup_us moved by 0.3 deg and 0.1 us at most.
