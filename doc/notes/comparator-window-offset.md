# Comparator: window offset from the third-stage load

## Failure

The first third stage loaded XN3 with two PMOS devices, one on each diode node, so that their sum carried a constant current. A scratch DC sweep of both comparators gave a window offset of -1.48 mV at typical and -2.17 mV at ff, 1.1 V, 70 C, against the 1 mV limit (schematic). Each comparator switched at -0.74 mV of INP minus INN at typical.

## Cause

The load devices copied the diode loads, which run at a source-drain voltage near 0.3 V, while the third-stage output switched the inverter at about VDD/2. The third stage has a gain near 17 only, so the resulting current error referred back to 0.74 mV at the input. The same offset in both comparators adds in the window, because the lower one takes the sensor node on INN and the upper one on INP. Narrowing the load devices to 0.7 to 0.9 of the diode width moved the offset but left a spread of 1.4 mV over the corners.

## Fix

XQ is now a copy of XPA (gate on A) and XN3 a copy of XNA, so the third stage switches where C equals C1 and every mirror works at matched drain voltages. The first buffer PMOS is L=0.15 so that the buffer switches near C1. Scratch DC sweeps over tt, ss and ff at 1.1 V and 1.3 V give window offsets between -0.31 mV and +0.31 mV, and the comparator testbench gives offset_window_mv of -0.03 mV at typical (schematic, signoff sim at the typical corner).
