# Control: slow OUT rise at the slow corner

## Failure

With a W=4 hvt PMOS in the last OUT stage, the blocks testbench at the slow corner (ss, 1.1 V, 0 C) gave a 10 to 90% rise of 64 ns into 1 pF, against 6 ns for the fall (schematic).

## Cause

pfet_01v8_hvt has little gate overdrive at 1.1 V and 0 C. The hvt device was chosen because a standard PMOS at L=0.15 leaks about 8 nA per um at ff, 70 C, 1.3 V.

## Fix

The last stage is now a W=12 hvt PMOS with a W=2 NMOS, driven by a W=2/1 inverter. The blocks testbench gives out_rise_ns of 22 ns (slow), 6 ns (typical) and 3.4 ns (fast), and control_idd_pd_na stays under 0.1 nA at the fast corner (schematic).

## Later change

The second pass on the latch replaced the last pull-up with a pfet_01v8 of W=12 L=0.2 and the inverter before it with W=1.5/1. The blocks testbench now gives out_rise_ns of 19.1 ns (slow), 5.3 ns (typical) and 2.8 ns (fast), with the 10 to 90% points taken on OUT itself (schematic).
