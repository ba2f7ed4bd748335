# Conveyor: p-well junctions modelled as n+ diodes

## Failure

The p-wells of MR, M1, MRS (on Y) and M2 (on XF) sit in one deep n-well on VDD, but the top level modelled their junctions with the kit's n+ to p-well diode, sky130_fd_pr__diode_pw2nd_05v5. At typical and 1 V reverse that diode gives about 0.92 fF/um2 against 0.31 fF/um2 for the p-well to deep n-well junction, so X and Y carried about three times their junction capacitance (design review case T4). The conveyor and loop testbenches carried no junction at all, so the phase-margin row was judged without the 0.5 to 1.6 pF that the whole oscillator put on X (case H1).

## Cause

The kit's p-well to deep n-well card, sky130_fd_pr__model__parasitic__diode_pw2dn, fixes its series resistance at 900e-12 and has no rs_int, and in a transient ngspice then makes false microamps through it (tool notes). The n+ diode had been used because its rs_int can be set to zero.

## Fix

`cells/ccii_wells.spice` holds a copy of the kit's pw2dn card with rs = 0 under the name pitcap_pw2dn_rs0, with the corner parameters of the kit kept, and the cell ccii_wells places it on Y and XF with the drawn areas and perimeters beside the deep n-well to substrate junction. The top level and the conveyor, loop and model testbenches place the same cell. A plain ngspice AC run at typical gave 0.939 pF on Y at 1 V reverse for the copy and for the kit's own subcircuit alike. With the junctions in place the loop testbench at typical gave 66.6 and 63.3 degrees of phase margin at 2 and 20 pF (`signoff sim signoff/pitcap.toml loop --corner typical`, extracted conveyor).
