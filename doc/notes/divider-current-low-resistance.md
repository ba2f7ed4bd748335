# Divider: running current with low-resistance poly

## Failure

The blocks testbench at the crossing corners of `sweeps/crossings.toml` (signoff sim, schematic, no mismatch) gave a divider supply current above the 0.5 uA that pitcap architecture, Budgets gives the divider whenever the poly resistance is low.

| Corner | Process, VDD, temperature, R and C | divider_idd_running_ua |
|---|---|---|
| typical_rc_low | tt, 1.2 V, 27 C, low | 0.584 |
| slow_rc_low | ss, 1.1 V, 0 C, low | 0.558 |
| typical_rc_high | tt, 1.2 V, 27 C, high | 0.437 |
| slow at 1.3 V | ss, 1.3 V, 0 C, high | 0.498 |
| fast at 1.1 V | ff, 1.1 V, 70 C, low | 0.418 |

The runs were `x-blocks-typical_rc_low`, `x-blocks-slow_rc_low`, `x-blocks-typical_rc_high`, `x-blocks-slow-1.3` and `x-blocks-fast-1.1`.

## Cause

The string is 20 units of res_high_po, about 2.4 Mohm in all at nominal resistance, so its current follows the sheet resistance directly. The units are sized for about 0.5 uA at 1.2 V with nominal resistance, which leaves no room for the low-resistance corner.

## Status

Not changed. The power row is judged at typical alone, where the macro draws 9.38 uW against 12 uW, so 0.08 uA more in the divider breaks no row. A longer string would lower the current but raise the tap impedance, which already lets the comparator preamplifiers kick VL and VH at their crossings. The excess is left in the budget as a known spread of the divider.
