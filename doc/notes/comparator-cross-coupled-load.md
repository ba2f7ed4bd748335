# Comparator: slow recovery with cross-coupled loads

## Failure

The first cut loaded the low-threshold NMOS pair with diode-connected PMOS devices in parallel with a cross-coupled PMOS pair (width ratio 0.75, L=1), followed by a mirror stage and an inverter. A scratch ramp testbench at typical (tt, 1.2 V, 27 C), driving the sensor node at the loop's own slope, gave a lower-comparator delay of 146 ns at 2 pF, 197 ns at 10 pF and 220 ns at 20 pF (schematic). That is over the 120 ns allowed at the slow corner before any corner was run, and a delay this long cannot hold the 5 ns supply shift.

## Cause

While the input is overdriven, the cross-coupled device on the off side still sources a current set by the on side, so the off node is pulled all the way to VDD. Near the crossing that node must come back about 0.4 V with only a small difference current, through the gate load of the L=1 loads and mirrors (tens of fF). At the crossing it was still 200 mV from the other side, and the recovery followed the square-root law that bows with C.

## Fix

The loads are now plain diode-connected pfet_01v8_lvt devices (W=1, L=0.5) with no cross-coupling, and the gain comes from a mirror ratio of 2 and two further current stages. A diode in weak inversion holds its node within a few nUT of balance, so neither node is driven far away and the stages track the ramp. The comparator testbench now gives 31 to 41 ns over 2 to 20 pF at typical with a bow of about 2 ns (schematic, signoff sim at the typical corner).
