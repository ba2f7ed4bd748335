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
| M19 at W=1.6 and M19S at W=3.6 (more of RC's current follows I(X)) | ratio_zp_shift_pct of -0.095, -0.020 and +0.029% at slow, typical and fast. In the loop, I(ZP)/I(X) moved by 0.09% instead of 0.23% at slow. Phase margin 63.4 deg at least, startup_us 13.6 us at slow, power 8.18 uW, power-down 6.8 nA at fast. The supply bench read 1.18%, 0.67% and 0.27% at slow, typical and fast, which is within the noise of one period. |

True cascodes on both second-stage pairs do not fit. At slow and 1.1 V, M9C has only 0.13 V between S9 and N78, and at the fast corner X3 sits too close to S10 for a cascode on M10C.

## Still open

The row is still missed at slow. The conveyor's own terms (offset and Z ratios) account for about 0.56% at slow, and comparator and latch delays for about 0.46%. A conveyor with no supply error at all would still leave about 0.47% at slow, so the comparator and latch delays must also shrink to reach 0.5% with room for mismatch. The next step in the conveyor is to make N78 follow VDD like X3, for example a diode side whose drain is held at a copy of X3 by its own loop, with a start-up path that works while X3 is clamped. The in-loop Z ratio shift of 0.18% on ZN follows from ZN sitting about 0.67 V below VDD behind the NMOS-only switch at slow.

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
