# Comparator: delays against the supply at the slow corner

## Failure

The comparator testbench now times each comparator through a control block, from SENSE crossing its tap to the CHGB edge, at 10 pF with 1.1 V and 1.3 V and the loop's own slope. It reports `delay_supply_pct`, twice the change of the two delays over the 10 pF period of its ramp, against the 0.20% that pitcap architecture, Supply row over mismatch, allows the comparator and latch delays at every corner. With the cell of the third attempt against random offset, the slow corner gave 0.229% (signoff sim, schematic, `--samples 0`). The two comparators moved by 3.65 and 3.61 ns and the latch behind them by 0.15 ns, so the delays fell by 7.4 ns from 1.1 to 1.3 V. The fast_rc_high corner gave 0.135%.

## Cause

Part of each delay is the overdrive that the ramp must build up at the input before the core switches. That overdrive is a fixed voltage, while the slope scales with VDD, so this part is 18% longer at 1.1 V than at 1.3 V. Each delay counts twice in a period, because SENSE runs on past the tap for as long again on the way back.

## Fix

The degenerated core of the fourth attempt (note on random offset) needs less overdrive, because its degenerated loads give the core's first stage a gain near 3.3 instead of about 1. The same testbench gives 0.082% at slow, 0.071% at fast_rc_high, 0.045% at fast and 0.009% at typical, with comparator shifts of 0.07 and 0.31 ns at slow. The project row comparator_delay_supply holds the figure at 0.20% at every corner. The delay of each latch is timed from LO or HI at mid-supply and can come out slightly below zero, because the latch's low-threshold input gates switch before the comparator's edge reaches mid-supply. Only the sum from the SENSE crossing to CHGB enters the figure.
