# Conveyor: X branch mirror in triode at the fast corner

## What failed

At the fast corner (ff, 1.3 V, 70 C, low R/C) the conveyor bench printed ratio_zp_1v1 = 1.168 and ratio_zp_1v3 = 1.217, so Z+ sourced 17% to 22% more than X.

## Cause

The cascode gate VC comes from the diode stack M13 and M15. M13 was a narrow device (W=1, L=4) at 25 nA. Its threshold and current density did not follow M14, so its Vsg was 0.27 V against 0.48 V on M14, and M14 was left with a drain-source voltage of 0.16 V while the Z+ copy had 0.49 V.

## Fix

M13 is now W=1.33, L=8 at 100 nA (M19 copies the full N78 current), close to the current density of M14, and M15 is wide (W=16, L=1) so that VC sits about two threshold voltages below VDD. The Z+ ratio at the fast corner is now 1.004 at 1.1 V and 1.010 at 1.3 V (signoff sim, ccii bench, schematic). The remaining supply shift is kept in its own note.

M13 was later removed when VC was made from a resistor and a diode fed partly by a copy of the X current. The note on the Z+ ratio over supply describes that bias, and the fast corner still meets the ratio there.
