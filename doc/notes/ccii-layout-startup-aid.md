# Conveyor layout: start-up aid

## What was drawn

The kick inverters and their five MIM capacitors are gone from `layout/ccii.tcl`, and the start-up aid of the schematic is drawn in their place. The cap row is dropped, and XCC now ends the row of M3 and M4.

| Part | Placement |
|---|---|
| MRS (W = 8 um, L = 20 um) | one finger between the right MR finger and XDM11, in the right Y island |
| XIBSC, XDETP, XDETN | just outside the deep n-well, at the right end of the pair row |
| latch XAIDP1 to XAIDBN2 | end of the row of the X and Z branches |
| switches XAIS, XANS, XA7S, XAGS, XAXS | each beside its resistor, at the right end of the resistor row |
| XRAI, XRAN, XRA7, XRAG, XRAX | one snake of about 100 um segments each, in the resistor row, with two rows between them and the input pair |
| XSRC | start of the row of the X and Z branches, ahead of XM15 |
| XS4 (now NMOS) | with the other NMOS clamps |

M1, M2 and MR keep their centre at x = 131.67 um. The right Y island is wider than the left one by the MRS finger. The resistors are not split into pieces, because the generator already folds each into 100 um segments and every extra piece costs a track in the channel and about 4 um of row.

Gates with L = 0.15 um (the latch) are taken out to the right on metal2. The script first dropped them between drain and source, which are only 0.44 um apart, and Magic found metal2 drops 0.08 um apart and the gate's metal1 pad 0.115 um from the drain and source. The pad is now laid flat (0.32 by 0.26 um).

## Failure on the way: wiring on IBS

The first draw split MRS into two fingers of 4 um, one at each outer end of the Y islands, and put XIBSC, the sense inverter and all five switches at the end of the row of the X and Z branches. It passed `signoff run signoff/ccii.toml` (64.9 degrees worst), but the whole oscillator with that extraction gave 0.960% second-period error at fast_rc_high, against 0.185% with the conveyor's schematic and the same well diodes (`signoff sim ... wakeup --corner fast_rc_high --samples 0`, the second run on a copy of `signoff/pitcap.toml` without the conveyor's layout key).

IBS ran along the whole pair row beside IBC and then up to the aid, and had 94 fF of wiring (26 fF of it to IBC). MRS sinks only a few tens of nA more than the sense leg, so that charge delays DET. AID fell 1.63 us after release, against 1.09 us on the schematic. X then rose to 0.53 V (0.48 V on the schematic) and had not settled when the second period began, 20 us after release. Plain ngspice reruns of that run's deck with the wiring capacitors of some nets removed gave these second-period errors:

| Deck | Error at fast_rc_high |
|---|---|
| first draw | 0.960% |
| first draw without the wiring of AI, AN, A7, AG and AX | 0.459% |
| first draw without the wiring of AID, AIDB, AID1, AIDB1, DET, IBS and VRC | 0.529% |
| first draw without both groups | 0.059% |
| second draw, switches beside their resistors | 0.429% |
| second draw without the wiring of IBS | 0.048% |

The fix keeps IBS short. MRS is one finger at the right end of the Y island, with XIBSC and the sense inverter just outside the deep n-well next to it, so IBS now has 18 fF. The switches beside their resistors cut AI, AN, A7, AG and AX from about 90 fF each to 8 to 10 fF. AID, AIDB and DET, which are driven, now carry about 100 fF each. The error at fast_rc_high fell to 0.064%, and X peaks at 0.35 V. IBS needs the same care in the top level, where it comes from the bias block.

The start-up at fast_rc_high also depends on the well capacitance on Y. With the first draw's well diodes (3405.6 um2 on Y) the schematic gives 0.185% and a first edge at 14.69 us, and with the final one (2988.0 um2) it gives 0.018% and 16.83 us.

The phase margin of the first draw was 64.9 degrees. Moving the switches beside their resistors took it to 61.7 degrees, while no loop node changed by more than 10 fF (X3). The final 62.0 degrees is close to the schematic's 61.5 degrees (`signoff sim` of the loop bench at slow on the copy without the layout key).

## Well junctions

The diodes in `cells/pitcap.spice` were measured on `build/layout/ccii.gds` with the klayout Python module of `$PYTHON_EXE`, in the same way as before.

| Diode | Well | Area (um2) | Perimeter (um) | Before |
|---|---|---|---|---|
| xdwelly | Y islands, 1285.2 um2 with 187.1 um and 1702.8 um2 with 237.0 um | 2988.0 | 424.1 | 2570.4, 374.2 |
| xdwellxf | XF island | 1702.8 | 237.0 | unchanged |
| xddnw | deep n-well | 5360.8 | 608.2 | 4891.8, 558.3 |

## Results

`signoff run signoff/ccii.toml` on branch layout2, commit 092d63e, ends SIGNOFF PASS. It finds no DRC error in KLayout or Magic, and LVS matches 76 devices and 11 ports. The phase-margin row on the extracted netlist gives 62.0 to 69.0 degrees over the three corners and both loads, worst at slow with 20 pF. The conveyor is 127,157 um2 with 3,563 fF of extracted wiring capacitance. The planted fault `layout_pair_out_of_well`, rewritten for the new row, is caught by LVS (VSS and XF shorted through the substrate).

The whole oscillator with the extracted conveyor at the same commit, against the conveyor's schematic with the same well diodes:

| Bench | Corner | Figure | Extracted | Schematic |
|---|---|---|---|---|
| wakeup | typical | first edge | 14.91 us | 14.80 us |
| wakeup | typical | second period error | 0.023% | 0.0054% |
| wakeup | slow | first edge | 17.75 us | 17.06 us |
| wakeup | slow | second period error | 0.038% | 0.00001% |
| wakeup | fast_rc_high | first edge | 16.61 us | 16.83 us |
| wakeup | fast_rc_high | second period error | 0.064% | 0.018% |
| osc | typical | period | 6.140 us | not run |
| osc | typical | power | 9.47 uW | not run |

The extracted figures come from `signoff sim signoff/pitcap.toml BENCH --corner CORNER --samples 0` with the out folders `build/layout2-wakeup`, `build/layout2-wakeup-slow`, `build/layout2-wakeup-fast_rc_high` and `build/layout2-osc`. The schematic column uses the copy without the layout key. The wakeup bench was not run at the fast corner, and osc was run only at typical.
