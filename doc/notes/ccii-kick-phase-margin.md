# Conveyor: phase margin lost with a smaller X3 kick cap

## What failed

When the X3 kick cap was cut from 17 by 17 to 12 by 12 um to remove the start-up overshoot, the loop bench gave 55.9 degrees at slow (20 pF) and 57.9 at typical, against 63.3 and 65.4 before (signoff sim, loop bench, schematic). The unity gain rose from about 85 kHz to 105 kHz.

## Cause

KICKB is a quiet node after release, so the kick cap is part of the load on X3, the dominant node of the loop. A smaller cap raises the unity gain toward the D1 and D2 pole.

## Fix

None kept. A fixed 12 by 12 um MIM from X3 to VDD gave back 59.2 degrees at slow, but it also diluted the kick, and X at slow then stayed near zero for over 8 us after release (private run of the conveyor bench deck). The cell keeps the smaller kick cap and meets the 55 degrees of the specification with 0.9 degrees to spare at slow. The start-up note lists the next step.
