# Divider: top switch leakage in power-down

## Failure

The first top switch was a pfet_01v8 with W=4 and L=0.15. In a scratch transient of the bias and divider cells at ff, 1.3 V, 70 C, the divider drew 17 nA from VDD in power-down, against about 2 nA budgeted for it in the power-down row. The tap at VH sat at 33 mV instead of 0 V.

## Cause

At L=0.15 the standard PMOS leaks several nA per um of width at Vsg=0 at ff, 70 C, 1.3 V. At L=0.25 and longer this falls to picoamps.

## Fix

The switch is now W=8, L=0.5. Its on resistance stays under 12 kohm (0.5% of the string), and because it sits at the top it scales every tap alike. The blocks testbench gives divider_idd_pd_na of 0.08 nA at the fast corner (schematic).
