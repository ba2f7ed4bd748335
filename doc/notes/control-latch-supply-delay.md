# Control: latch delay moves with the supply at the slow corner

## Failure

The supply bench missed the supply row at the slow corner (ss, 0 C), and the measured contributions put 15.7 ns of the period change between 1.1 and 1.3 V in the latch, from HI or LO to CHGB (schematic, private copy of the supply deck). The blocks testbench, once it timed the latch at both supplies, gave these figures for the first cut of the cell at the slow corner:

| Delay, ns | 1.1 V | 1.3 V | change |
|---|---|---|---|
| HI to CHGB | 3.02 | 0.94 | 2.08 |
| LO to CHGB | 3.81 | 1.26 | 2.55 |
| HI to CHG | 6.57 | 1.81 | 4.76 |
| LO to CHG | 1.60 | 0.59 | 1.02 |

The sum of the two CHGB changes (latch_shift_ns) was 4.63 ns at slow, 1.27 ns at typical and 0.49 ns at fast (schematic, blocks testbench with the first-cut cell swapped in, `--samples 0`).

## Cause

Every PMOS was pfet_01v8_hvt at L=0.15, chosen for power-down leakage. At ss, 0 C it gives 5.1 uA/um at 1.1 V and 22.8 uA/um at 1.3 V, a ratio of 4.5, so each PMOS stage in the path nearly quarters its delay over the supply range. Set reached CHGB through a W=1 hvt pull-up stacked two high, and reset reached CHG through a stack of three.

## Fix

Only the devices that power-down leaves off with VDD across them need low leakage. The cell now uses these devices:

| Position | Device | Why |
|---|---|---|
| CHGB pull-up (off in power-down) | pfet_01v8 W=6 L=0.18 | 0.02 nA/um at ff, 70 C, 1.3 V in this width bin, against 7 nA/um at L=0.15 |
| Q pull-up stack (on in power-down) | pfet_01v8_lvt W=2 L=0.35 | ratio 1.7 between 1.1 and 1.3 V at ss, 0 C |
| pull-downs on the switching path | nfet_01v8_lvt | ratio 1.7 against 2.0 for nfet_01v8 |
| QB pull-up (off in power-down) | pfet_01v8 W=2 L=0.2 in series with an lvt device | the L=0.2 device holds the stack's leakage |
| OUT pull-up (off in power-down) | pfet_01v8 W=12 L=0.2 | 5.9 uA/um at ss, 1.1 V against 4.7 for hvt, at picoamps of leakage |

PD now forces Q high directly, so QB's pull-up is a stack of two rather than three. CHG is driven from CHGB by a small inverter, which takes load off QB and makes CHG follow CHGB by about 0.2 to 0.4 ns at slow. An lvt PMOS at L=0.35 leaks about 200 nA/um at the fast corner, so it is used only where it is on in power-down. The Q pull-up still leaks in the discharge state, which raises the running current at fast.

Results from `signoff sim signoff/pitcap.toml blocks --corner typical,slow,fast --samples 0` (schematic):

| Figure | slow | typical | fast |
|---|---|---|---|
| HI to CHGB at 1.1 / 1.3 V, ns | 0.78 / 0.37 | 0.50 / 0.30 | 0.36 / 0.26 |
| LO to CHGB at 1.1 / 1.3 V, ns | 0.80 / 0.51 | 0.60 / 0.40 | 0.50 / 0.26 |
| HI to CHG at 1.1 / 1.3 V, ns | 1.08 / 0.47 | 0.64 / 0.37 | 0.44 / 0.31 |
| LO to CHG at 1.1 / 1.3 V, ns | 1.20 / 0.72 | 0.83 / 0.53 | 0.63 / 0.36 |
| latch_shift_ns (both CHGB changes) | 0.70 | 0.41 | 0.34 |
| control_idd_pd_na | 0.02 | 0.04 | 0.29 |
| control_idd_running_ua | 0.22 | 0.22 | 0.37 |
| out_rise_ns / out_fall_ns | 19.1 / 5.7 | 5.3 / 3.6 | 2.8 / 2.9 |

The powerdown bench gives idd_na of 7.05 nA at fast for the whole macro.

## Testbench

The blocks testbench now drives LO and HI through a copy of the comparator's output stage, because the old 10 ns source edges through 1 kohm gave delays near zero or negative at fast. Two extra copies of the control block, each loaded by a steer block with SENSE held at 0.625 of its supply, run from fixed 1.1 V and 1.3 V sources at the corner's process and temperature. The testbench prints each delay at both supplies, its change, and latch_shift_ns.

## Interface

HI now sees an lvt PMOS of W=2 L=0.35 and an lvt NMOS of W=1, an estimated 8 fF of gate from the gate areas, and LO about 4 fF. The first cut presented an estimated 2 to 3 fF on each.
