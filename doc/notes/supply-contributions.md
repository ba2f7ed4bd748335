# Supply row: what moves the period at 10 pF

## What fails

The supply bench misses the supply row of the specification at the slow corner. It gives a shift of 1.11% (6.490, 6.445 and 6.419 us at 1.1, 1.2 and 1.3 V), against 0.52% at typical and 0.62% at fast (signoff sim, supply bench, schematic, `--samples 0`). At every corner the period falls as VDD rises.

## How the terms were measured

A private copy of the supply deck was run at each corner with the cells of the tree. It adds 0 V probes on X, ZP and ZN at the top level and saves SENSE, the taps, X, Y, HI, LO, CHG and CHGB. Each period between two rising edges of OUT is split into these parts:

- the two ramps between VL and VH, with the average I(ZP), I(ZN) and I(X) over each ramp
- the comparator delay, from SENSE crossing its tap to HI or LO rising
- the latch delay, from HI or LO to CHGB, which switches the steer block
- the return time after each switch, until SENSE is back at the tap

The tables give each term as its change from 1.1 to 1.3 V, in ns and in % of the period at 1.2 V (schematic, one period near 40 us). A delay is counted twice, because SENSE runs on past the tap for as long again on the way back. Note that one period in these decks moves by up to 5 ns (0.08%) from cycle to cycle, so each single figure carries that much noise. The supply bench itself measures one period.

| Term | slow | typical | fast |
|---|---|---|---|
| conveyor offset, X minus Y | -23.4 ns, -0.36% | -15.1 ns, -0.26% | -8.6 ns, -0.17% |
| I(ZP)/I(X) in the loop | -7.1 ns, -0.11% | -4.7 ns, -0.08% | -4.9 ns, -0.10% |
| I(ZN)/I(X) in the loop | -5.6 ns, -0.09% | -3.9 ns, -0.07% | -2.6 ns, -0.05% |
| comparator delays, twice | -14.2 ns, -0.22% | -11.9 ns, -0.21% | -9.1 ns, -0.18% |
| latch delay to CHGB, twice | -15.7 ns, -0.24% | -1.1 ns, -0.02% | -6.0 ns, -0.12% |
| Y against the window (body current on Y) | 0 | 0 | +3.0 ns, +0.06% |
| rest (switch charge, ramp residue, noise) | -0.6 ns, -0.01% | +0.5 ns, +0.01% | -3.2 ns, -0.06% |
| period in the private run | -66.6 ns, -1.03% | -36.3 ns, -0.63% | -31.4 ns, -0.62% |

The figures behind the first rows, from the same runs:

| Figure at 1.1 / 1.2 / 1.3 V | slow | typical | fast |
|---|---|---|---|
| X minus Y, mV | -0.79 / -0.45 / -0.22 | -0.37 / -0.10 / +0.09 | +0.18 / +0.39 / +0.55 |
| I(ZP)/I(X) | 1.0013 / 1.0025 / 1.0035 | 1.0010 / 1.0020 / 1.0027 | 1.0000 / 1.0011 / 1.0020 |
| I(ZN)/I(X) | 0.9973 / 0.9984 / 0.9991 | 0.9982 / 0.9991 / 0.9996 | 0.9992 / 0.9999 / 1.0003 |
| SENSE to HI, ns | 39.7 / 36.4 / 36.9 | 37.4 / 34.6 / 33.8 | 33.7 / 34.9 / 32.7 |
| SENSE to LO, ns | 39.5 / 38.8 / 35.2 | 38.4 / 36.8 / 36.1 | 35.9 / 32.9 / 32.4 |
| ZN when SENSE leaves VH, V | 0.43 / 0.52 / 0.61 | 0.49 / 0.58 / 0.67 | 0.57 / 0.66 / 0.75 |

Three terms turned out to be harmless. The divider's top switch lowers Y, VL and VH by the same 0.36% at 1.1 V at the slow corner, which moves the current and the window alike. The charge that ZP and ZN dump into SENSE when they leave their rails is below the noise. The apparent switch terms seen when CHG is taken as the switch instant come from the skew between CHG and CHGB in the latch, and they cancel once CHGB is used.

## Cause of the conveyor offset

The offset shift is DC. The conveyor bench gives the same x_offset_shift_mv (0.58 mV at slow, 0.46 at typical, 0.37 at fast) with Z held at 0.625 VDD. It comes from the finite gain of the second stage. X3 sits one Vsg of M14 below VDD and moves by 0.186 V over the supply range at slow, while the diode node N78 stays near 0.68 V. The second stage balances only where X3 equals N78, so the input must carry (X3 - N78) divided by a gain of about 310.

A scratch DC run at slow with ideal controlled sources holding the drains of M8C and M10C at N78 removed the whole shift (0.003 mV left). Holding only M10C's drain left 0.15 mV, and holding only M8C's drain left 0.44 mV, so the PMOS pair carries about 75% of the shift. In the PMOS pair the change is on the diode side, where the drain-source voltage of M9C runs from 0.13 V at 1.1 V to 0.31 V at 1.3 V while M10C stays near 0.41 V.

## Attempts that were not kept

| Change (scratch copies of the cell) | Result |
|---|---|
| nfet_01v8_lvt for M7, M7C, M8 and M8C, to lower N78 | offset shift unchanged at slow (DC sweep) |
| M9C and M10C at L=1.5 | shift grew to 0.80 mV, since M9C leaves saturation at 1.1 V |
| M7C and M8C at L=3 | shift 0.62 mV, no gain |
| PMOS cascode from M9C into N78 with its gate on X3, lvt mirror | DC solution with X at VSS at slow and at typical 1.3 V, because the cascode is off while X3 sits at VDD. A start-up hazard, so dropped. |
| Supply-tracking second stage (diode side on a PMOS mirror whose node N9 follows VDD like X3, sinks copied from MR) | x_offset_shift_mv of -0.074, -0.071 and -0.124 at typical, slow and fast, but a random offset sigma of 2.75 mV against 2.08 mV (200 samples). The note on the supply-tracking second stage gives the circuit and its figures. |

True cascodes on both second-stage pairs do not fit. At slow and 1.1 V, M9C has only 0.13 V between S9 and N78, and at the fast corner X3 sits too close to S10 for a cascode on M10C.

## Still open

The conveyor offset is still the largest conveyor term. The cascode bias change of the last section removes most of the Z+ ratio term, and the offset itself needs a second stage whose diode side follows VDD. The one tried costs about 0.7 mV of random offset sigma, which the mismatch row of the supply check also feels, so it waits for larger matched pairs with their own start-up path. The in-loop Z ratio shift of 0.18% on ZN follows from ZN sitting about 0.67 V below VDD behind the NMOS-only switch at slow.

## Latch after its second pass

The control cell now switches CHGB within 0.8 ns of HI or LO at the slow corner, and the sum of the two delay changes between 1.1 and 1.3 V is 0.70 ns at slow, 0.41 ns at typical and 0.34 ns at fast (blocks testbench, schematic). The note on the latch supply delay gives the design.

The supply bench was run on the tree with the new cell, and a private copy of the same deck was run with the first-cut control cell swapped in, so the two differ only in the latch (schematic, `--samples 0`).

| Corner | Periods at 1.1 / 1.2 / 1.3 V, us | period_shift_pct | Same deck, first-cut latch |
|---|---|---|---|
| slow | 6.4854 / 6.4480 / 6.4228 | 0.971 | 1.092 |
| typical | 5.8148 / 5.7869 / 5.7708 | 0.761 | 0.725 |
| fast | 5.1118 / 5.1012 / 5.0880 | 0.466 | 0.494 |

At slow the period change over the supply range fell from 70.4 ns to 62.6 ns. At typical and fast the latch moved by about 2 ns at most, which is within the noise of the bench, so those differences carry no meaning. The slow corner now meets the row by a margin of only 0.03%, and the conveyor offset and the comparator delays remain the largest terms.

The supply deck's 5 ns maximum step cannot resolve sub-nanosecond latch delays inside the loop. A private run that timed HI and LO to CHGB inside that deck gave figures scattered within a few nanoseconds of zero, so the in-loop latch delay was not taken from it.

## Conveyor offset and Z+ ratio

The cascode bias now has M19 at W=1.6 and M19S at W=3.6, so more of the drop across RC follows I(X). An earlier private run of the deck on this change measured the Z+ ratio drift in the loop at slow at 0.09% instead of 0.23%. The change leaves the conveyor offset as it was. On the conveyor bench it gives ratio_zp_shift_pct of -0.020, -0.095 and 0.029% at typical, slow and fast, phase margins of 65.6, 63.4 and 69.8 deg at least, and startup_us of 11.6, 13.6 and 11.0 us. With the supply bench now averaging three periods, the gain shows at every corner. All figures in the table are schematic, `--samples 0`, from signoff sim on the supply bench with the current comparator and control cells. The candidate ran on a private copy of the tree.

| Cell | typical | slow | fast |
|---|---|---|---|
| conveyor before the retune | 0.761% | 0.971% | 0.466% |
| conveyor with the retune (now in the tree) | 0.633% | 0.953% | 0.306% |
| supply-tracking second stage with the retune (candidate) | 0.409% | 0.507% | 0.263% |

The candidate removes the conveyor offset term almost completely, so it would leave the slow corner with about 0.5% of margin. It is held back by its random offset. In the supply check with 10 fixed-seed mismatch samples at typical, period_shift_pct spread from 0.19% to 2.66% with the cell now in the tree (sigma 0.76%, 5 of 10 samples above 1%) and from 0.04% to 3.90% with the candidate (sigma 1.14%, 6 of 10 above 1%). Both miss that row, and the periods themselves spread from 5.3 to 6.4 us across the samples of the cell in the tree. A constant offset at X changes the current by Vos / (0.15 VDD), which moves by about 0.09% of period per millivolt between 1.1 and 1.3 V, so every millivolt of conveyor sigma counts there.

## Yield record with the chopped second stage

The conveyor's second stage now balances at X3 and is chopped by the latch (note on the conveyor chopper), and the comparators are sized to about 2 mV rms each (note on comparator random offset). `make supply-yield` on commit c28a2d2 ran the supply testbench on 40 fixed-seed mismatch dies at typical and 20 at slow, with the extracted conveyor and the other blocks as schematics.

| Corner | Dies | Without mismatch | Mean | Sigma | Mean plus three sigma | Worst die | Over 1% |
|---|---|---|---|---|---|---|---|
| typical | 40 | 0.126% | 0.203% | 0.157% | 0.674% | 0.652% (sample 9) | 0 |
| slow | 20 | 0.035% | 0.225% | 0.164% | 0.715% | 0.633% (sample 16) | 0 |

Mean plus three sigma meets the 1% target of the supply row over mismatch at both corners, and no die misses the row. The systematic shift without mismatch is 0.13% at typical and 0.03% at slow, against 0.66% and about 0.95% before. The remaining spread comes from the offset of the conveyor's unchopped first stage (1.35 mV rms) and the comparators' window offset (about 3 mV rms), which do not scale with the supply.
