# Wake timer: discharge switch worked as a source follower

## Failure

The first RC wake timer placed its discharge switch between the timer node and the resistor (TIMER, switch, TIMD, res_high_po to VSS). In the wake testbench (`signoff sim signoff/pitcap.toml wake`, schematic) its time still moved with the supply: at ss, 0 C the time constant read from the 80% and 60% crossings was 13.5 us at 1.1 V against 11.4 us at 1.3 V, and it was about twice the R C of the devices at every corner. A swap of the lvt gate capacitor for a MIM capacitor left the supply dependence unchanged (16.6 us at 1.1 V, 13.7 us at 1.3 V), so the capacitor was not the cause.

## Cause

With its gate at VDD and its source on TIMD, the switch sat one threshold below VDD and acted as a source follower. At typical, 3 us after release, TIMER was at 1.14 V and TIMD at 0.48 V. The resistor therefore saw VDD minus a body-affected threshold, not the timer voltage, and discharged the node with a nearly constant current that followed VDD and the NMOS threshold.

## Fix

The switch now sits at the VSS end of the resistor (TIMER, res_high_po, TIMD, switch to VSS), so its source is at VSS and its full gate drive leaves a few millivolts across it. The time constant then matches R C (6.0 us at typical for 2000 um of res_high_po at w=0.35 and a 20 by 20 um lvt gate), and the node follows R C ln(VDD/Vtrip) at every supply. The hold timer that was added later uses the same order.
