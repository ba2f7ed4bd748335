# Wake-up: a 2 ns PD pulse counted at the fast corner

## Failure

The wakeup testbench at the fast corner and 10 pF gave a period of 12.5 us spanning the 2 ns PD pulse, 132% over the settled period, against the 1% of the short-pulse row (`signoff sim signoff/pitcap.toml wakeup --corner fast --samples 0`, extracted conveyor). The wake testbench showed a full PDI after a 3 ns pulse at fast, while at typical a pulse of 8 ns and at slow one of 20 ns was needed.

## Cause

The stretch capacitor is charged through XSTRP, then W=2 L=0.15. At ff, 1.3 V, 70 C that device lifts STRETCH past the Schmitt trigger's upper threshold within about 3 ns, so the pulse started a whole stretch and a full restart.

## Fix

XSTRP is now W=0.7. In the wake testbench at the four corners and five crossings, pulses of 2, 3 and 5 ns leave PDI below 0.1 mV, and a 50 ns pulse always gives a full PDI. Of the pulses simulated (2, 3, 5, 8, 12, 20, 30 and 50 ns), the shortest that counts is 8 ns at fast and fast_rc_high, 12 ns at fast and 1.1 V, 20 ns at typical, at slow and 1.3 V and at both typical crossings, and 50 ns at slow and slow_rc_low (schematic). The rows pd_filter_ignores_5ns and pd_filter_takes_50ns hold these limits, and the wakeup testbench's 2 ns pulse now changes the period by at most 0.12%.
