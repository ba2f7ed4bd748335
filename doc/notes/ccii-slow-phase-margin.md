# Conveyor: phase margin lost at the slow corner

## What failed

The loop bench gave a phase margin of 26 degrees at the slow corner (ss, 1.1 V, 0 C, high R/C) with R1 and R2 at 560 kohm, against 55 degrees in the specification. Typical gave 66 degrees. A later attempt with the second stage at 200 nA a branch and shorter output devices gave 14 degrees at typical and -2.5 degrees at slow.

## Cause

The local positive feedback of the crossed-body loads raises the differential resistance at D1 and D2 to R / (1 - gmb R). With gmb R near 0.8 at typical it comes still closer to 1 at the slow corner (R is 14% higher and the bodies are more effective in the cold), so the D1 and D2 pole fell below the loop's unity gain. Widening M9 to M11 added gate load on the same nodes and moved the pole down further.

## Fix

R1 and R2 are 300 kohm (gmb R about 0.4 at typical), and the lost gain is recovered with self-cascoded second-stage devices (M9C, M10C, M7C, M8C). The loop now gives 67 degrees at slow, 73 at typical and 80 at fast (signoff sim, loop bench, schematic, csense 2 pF and 20 pF).
