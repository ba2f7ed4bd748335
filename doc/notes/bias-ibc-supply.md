# Bias: IBC collapsing at low supply

## Failure

The first mirror used pfet_01v8 (W=1, L=4) for the PMOS diode and outputs. At 100 nA that device needs a Vsg near 1 V, so the drains of the NMOS copy sat between 0.03 V and 0.3 V and the copy left saturation. In a scratch operating-point sweep of the bias cell alone, IBC read 131 nA at ss, 0 C, 1.1 V against 191 nA at 1.3 V.

With pfet_01v8_lvt the copy recovered, but its drain then followed VDD and IBC still moved by about 5% between 1.1 V and 1.3 V at each corner in the same sweep.

## Fix

The PMOS mirror is pfet_01v8_lvt with L=8, and a W=10, L=0.5 nfet_01v8_lvt cascode with its gate on VBN holds the copy drains near 0.15 V. The blocks testbench (schematic, signoff sim with `--at vdd=1.1,1.3`) gives these IBC values:

| Corner | 1.1 V | 1.3 V |
|---|---|---|
| typical | 189.8 nA | 192.4 nA |
| slow | 186.0 nA | 188.7 nA |
| fast | 194.6 nA | 197.1 nA |

IBC moves by 1.4% over supply. It reads about 5% under 200 nA because the copy works at 0.15 V of drain voltage against 0.5 V on the reference diode.
