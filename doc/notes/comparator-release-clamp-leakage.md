# Comparator: power-down leakage with C clamped high

## Failure

The first fix for the release glitch clamped C to VDD in power-down (pfet_01v8, W=0.42 L=0.35, gate on PDB), so that XN3 would hold D low after release. It removed the glitch at every corner, but the comparator testbench at the fast corner (ff, 1.3 V, 70 C, signoff sim, schematic) gave 42.7 nA of power-down current for one comparator, against 0.2 to 0.5 nA before and a budget of 5 nA.

## Cause

With C at VDD, XPB conducts backwards from C into the switched supply, whose gate B is clamped to that supply. The switched supply then rises close to VDD, and the low-threshold PMOS devices XPA and XQ leak into C1 and D, which are clamped to VSS. The switched supply only limits leakage while no clamped node feeds it.

## Fix

C is clamped to VSS again, as in the first cut, and a separate hold node keeps D low after release (see the note on the release glitch). Clamping C to the switched supply instead was also simulated in the scratch release testbench and does not hold, because that supply is low in power-down, so the glitch returned at tt and ff.
