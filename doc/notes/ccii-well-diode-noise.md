# Conveyor: noisy p-well junction diodes

## What failed

The first operating point of the conveyor (private typical run, tt, 1.2 V, 27 C) showed about 5 uA flowing into XF and 6 uA into Y, and X sat in the wrong place. The currents came in steps of about 3.8 uA and changed sign with the sweep direction.

## Cause

`sky130_fd_pr__diode_pw2nd_05v5` carries a default internal series resistance (`rs_int`, 981 pohm). With the area given in square microns, the diode gets an internal node joined by a conductance of about 1e11 S, and the solver's rounding shows up as microamps. A sweep of the diode alone gave the same steps at reverse bias.

## Fix

Every p-well diode in the cell is given `rs_int=0`. The diode then leaks under a picoamp at reverse bias and carries 0.16 nA at 0.2 V forward, as expected for a well of about 200 um². The body currents printed by the conveyor bench are now in the picoamp to 0.1 nA range at every corner.
