# Conveyor: Z+ ratio moves with supply

## What fails

The conveyor bench holds ZP at 0.625 VDD and prints the change of I(ZP)/I(X) from 1.1 V to 1.3 V: 0.40% at typical, -0.32% at slow and 0.52% at fast, against 0.15% (signoff sim, ccii bench, schematic). The Z- ratio moves by 0.03% to 0.14% and meets its target. This is still open.

## Cause

The Z+ pull-up M21 has no cascode (there is no headroom for one), so its drain-source voltage is 0.375 VDD and grows by 75 mV over the supply range. M14 in the X branch is cascoded with a gate that follows VDD, so its drain-source voltage stays nearly constant. At L=4 the low-threshold PMOS output conductance turns the 75 mV difference into 0.3% to 0.5%. L=16 reduced the shift to 0.22% at typical but made the X3 gate load about 13 pF, which made wake-up far slower.

## Next steps

Bias the X branch cascode from a node that moves by about 0.625 of the supply change (for example a tap of the divider), so that M14 and M21 see the same drain-source change, and then shorten the pull-ups again.
