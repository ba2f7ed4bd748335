# Conveyor: p-well junctions modelled as n+ diodes

## Failure

The p-wells of MR, M1, MRS (on Y) and M2 (on XF) sit in one deep n-well on VDD, but the top level modelled their junctions with the kit's n+ to p-well diode, sky130_fd_pr__diode_pw2nd_05v5. At typical and 1 V reverse that diode gives about 0.92 fF/um2 against 0.31 fF/um2 for the p-well to deep n-well junction, so X and Y carried about three times their junction capacitance (design review case T4). The conveyor and loop testbenches carried no junction at all, so the phase-margin row was judged without the 0.5 to 1.6 pF that the whole oscillator put on X (case H1).

## Cause

The kit's p-well to deep n-well card, sky130_fd_pr__model__parasitic__diode_pw2dn, fixes its series resistance at 900e-12 and has no rs_int, and in a transient ngspice then makes false microamps through it (tool notes). The n+ diode had been used because its rs_int can be set to zero.

## Fix

`cells/ccii_wells.spice` holds a copy of the kit's pw2dn card with rs = 0 under the name pitcap_pw2dn_rs0, with the corner parameters of the kit kept, and the cell ccii_wells places it on Y and XF with the drawn areas and perimeters beside the deep n-well to substrate junction. The top level and the conveyor, loop and model testbenches place the same cell. A plain ngspice AC run at typical gave 0.939 pF on Y at 1 V reverse for the copy and for the kit's own subcircuit alike. With the junctions in place the loop testbench at typical gave 66.6 and 63.3 degrees of phase margin at 2 and 20 pF (`signoff sim signoff/pitcap.toml loop --corner typical`, extracted conveyor).

## What moved

Between the CI runs of commits 82b0f51 (n+ diodes at the top level, none on the loop testbench) and 64b779e (ccii_wells everywhere), the phase margin of the loop testbench fell by 1.6 to 4.1 degrees: at 2 pF from 68.2, 67.8, 71.4 and 68.2 to 66.6, 65.8, 70.3 and 66.9 degrees at typical, slow, fast and fast_rc_high, and at 20 pF from 64.9, 64.8, 67.5 and 65.2 to 63.3, 62.7, 66.3 and 63.9 degrees. The worst over the supply range is now 60.6 degrees (slow, 1.3 V, 20 pF) against the 55 of the row. The settled period at 10 pF moved by at most 0.01 us at every corner (6.14, 6.89, 5.39 and 7.25 us). The wake-up changed with the new timer and hold in the same run, and no run separated the junctions' own share of it. The layout did not change for this, since Magic extracts no well junction. The only layout change of this work is L = 0.18 on XAIDBP1, XAIDBP2 and XAIDPP, which the ccii sign-off of the same CI run passes (DRC, LVS and the phase-margin row on the extraction).
