* pitcap top level
.include bias.spice
.include divider.spice
.include ccii.spice
.include rx.spice
.include comparator.spice
.include control.spice
.include steer.spice
.include wake.spice
.include ccii_wells.spice
.include supply_detector.spice

.subckt pitcap VDD VSS IB PD SENSE OUT

* references and bias
xbias VDD VSS IB pdi pdb ibc ibs vbn bias
xdivider VDD VSS pdb y vl vh divider

* conveyor chopped by the latch, feedback input tied to X here so a bench can break it
xccii VDD VSS ibc ibs y x x zp zn pdi pdb chg vbn ccii
xrx x VSS rx

* conveyor well junctions, which Magic does not extract
xwells VDD VSS y x ccii_wells

* window comparators
xcomplo VDD VSS vbn vl SENSE lo pdi pdb comparator
xcomphi VDD VSS vbn SENSE vh hi pdi pdb comparator

* power-down stretch, SENSE hold and wake timer, latch, power-down logic and output buffer
xwake VDD VSS PD low pdi pdb hold ready wake
xcontrol VDD VSS pdi ready lo hi chg chgb clamp pdb OUT control
xsteer VDD VSS zp zn SENSE vl chg chgb clamp hold steer

* hold the macro in power-down while the supply is below its trip
xdetector VDD VSS PD low supply_detector

* estimated wire loads, 8 fF each on the long nets
xwsense SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwvl vl VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwvh vh VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwzp zp VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwzn zn VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwibs ibs VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwpdi pdi VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
