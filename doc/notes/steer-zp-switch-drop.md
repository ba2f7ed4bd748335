# Steer: transmission gate drop on ZP

## Failure

The first ZP switch was a transmission gate of nfet_01v8 and pfet_01v8 near minimum size. In a scratch DC sweep with 1.1 uA forced through it, it dropped 0.26 V at SENSE = 0.6 V at tt, 1.2 V, and 0.36 to 0.45 V over SENSE = 0.5 to 0.6 V at ss, 0 C, 1.1 V. That would leave the Z+ source with no headroom near 0.75 VDD.

## Cause

Near mid-rail both devices are starved. The NMOS source sits at SENSE with its body on VSS, and the standard PMOS needs a Vsg near 0.9 V to carry 1.1 uA.

## Fix

The PMOS is now pfet_01v8_lvt, W=4, L=0.5, with a minimum nfet_01v8 beside it. The blocks testbench (schematic) gives these drops at 1.1 uA:

| Corner | SENSE = 0.75 VDD | SENSE = 0.8 VDD | SENSE = 0.5 VDD |
|---|---|---|---|
| typical | 5.9 mV | 4.9 mV | 33 mV |
| slow | 11.8 mV | 8.6 mV | 128 mV |
| fast | 4.1 mV | 3.6 mV | 11 mV |

The larger drop at 0.5 VDD costs nothing, because the Z+ source has plenty of headroom there.
