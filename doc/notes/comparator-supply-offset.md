# Comparator: delay moved with supply through systematic offset

## Failure

With the diode-loaded pair, a 2:1 PMOS mirror into an NMOS mirror and an inverter on the mirror output, the scratch ramp testbench at typical (tt, 27 C) gave 54.5 ns at 1.1 V and 15.8 ns at 1.3 V for the lower comparator at 10 pF (schematic). The shift of 39 ns is far over the 5 ns limit.

## Cause

The NMOS mirror output switched the inverter at about VDD/2 while the mirror diode sat near 0.45 V. With L=0.5 mirrors, channel-length modulation made the two sides unequal by an amount that grows with VDD. Because the first stage has a gain near 1, this appeared at the input as a systematic offset that moved by about 4 mV between 1.1 V and 1.3 V, which is 39 ns at a slope of 0.1 V/us.

## Fix

A third stage now decides where the mirror output equals the mirror diode voltage, so the mirrors always work at equal drain voltages. Its first form carried a constant current and moved the shift to 1 ns, but it failed the window offset (see the note on window offset). In the final form XQ and XN3 repeat XPA and XNA. The comparator testbench gives td_lo_shift_ns of 2.3 ns at typical (schematic, signoff sim at the typical corner).
