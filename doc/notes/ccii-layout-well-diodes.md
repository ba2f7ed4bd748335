# Conveyor layout: drawn well diodes stopped the loop's operating point

## Failure

The first matched layout drew an n+ diode (sky130_fd_pr__diode_pw2nd_05v5, 26 by 26 um) into the p-wells of Y and XF to stand for the schematic's well junctions XDR, XD1 and XD2. On the extracted netlist the loop bench lost its loop: at typical the DC loop gain fell from 59.1 dB to 19.6 dB and the unity-gain frequency from 107 kHz to 9 kHz, and at fast the measure found no unity crossing (signoff run of the conveyor configuration, extracted layout). The operating point held Y at 5 mV and X at 6 mV, where the schematic gives 0.180 V on both.

## Cause

Magic extracts these diodes without `rs_int=0`, so they keep the kit's default series resistance. The schematic already sets `rs_int=0` on its well diodes for the same numerical trouble. With only `rs_int=0` added to the extracted diodes, the same deck gave Y and X at 0.180 V again.

## Fix

The drawn diodes and the conveyor's own well diodes were removed, because Magic extracts no p-well to deep n-well or deep n-well to substrate junction and LVS must match. The three junctions now sit in the top-level netlist beside the conveyor (the Y and XF p-wells to deep n-well with `rs_int=0`, and the deep n-well to substrate), so every whole-oscillator bench keeps their leakage and capacitance with the schematic or the extracted conveyor alike. The conveyor's own benches (ccii and loop) run without them, so they leave out about 1350 um2 of p-well junction on Y, 676 um2 on XF and the deep n-well leakage from VDD to VSS. After the fix the phase-margin row gives 57.7 degrees at the slow corner with 20 pF on the extracted layout (signoff run of the conveyor configuration), against a limit of 55 degrees.
