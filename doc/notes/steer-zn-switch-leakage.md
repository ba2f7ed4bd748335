# Steer: leakage through a PMOS on ZN

## Failure

The ZN switch was first planned as a transmission gate like the ZP one, with an lvt PMOS. While charging, and in power-down, ZN is parked on VDD and that PMOS sits with its gate and source both on VDD. A scratch DC run of pfet_01v8_lvt at ff, 70 C, 1.3 V gave 120 to 160 nA per um of width at L=0.35 and about 20 nA per um at L=0.5. In power-down this current would flow from VDD through the ZN park switch, SENSE, the clamp and the lower divider to VSS, far beyond the 50 nA power-down row.

## Fix

The ZN switch is NMOS only, two stacked nfet_01v8_lvt devices of W=4, L=0.15 with their gates on CHGB. While open, their gate sits 0.5 VDD or more below the source, and the stack keeps the power-down leakage from ZN into SENSE under 0.1 nA at ff.

With the gate on VDD the stack acts as a cascode, so ZN sits below SENSE near the top of the window. The blocks testbench (schematic) gives the drop at 1.1 uA:

| Corner | SENSE = 0.75 VDD | SENSE = 0.55 VDD |
|---|---|---|
| typical | 319 mV | 90 mV |
| slow | 400 mV | 186 mV |
| fast | 217 mV | 20 mV |

ZN therefore sits near 0.43 V (slow), 0.58 V (typical) and 0.76 V (fast) when SENSE leaves VH. The Z- output must keep its current from that voltage upward.
