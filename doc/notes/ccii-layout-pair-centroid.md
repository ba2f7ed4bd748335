# Conveyor layout: input pair in one centroid

## What was drawn

The first drawn conveyor held MR and M1 in one p-well and deep n-well, and M2 in a second p-well and deep n-well beside it, so M1 and M2 had no common centroid. The pair row of `layout/ccii.tcl` now reads

    dnw XDMR1 XMR XM1 / XDM21 XM2 XM2 XDM22 / XM1 XMR XDM11 |

where a "/" ends a p-well island with an n-well strip (1.43 um wide, from the bottom to the top of the deep n-well, merged with its ring). Each device keeps 2.47 um from the n-well of its island, as from the ring. M1, M2 and MR are each split in two units of W = 10 um, and all three share one centre, at x = 131.67 um. The outer islands carry MR and M1 and are wired to Y, and the middle one carries M2 and its dummies on XF. The dummies of the schematic are unchanged.

## Well junctions

Magic extracts no well junction, so the three kit diodes in `cells/pitcap.spice` were set to the drawn wells. The areas were measured on `build/layout/ccii.gds` with the klayout Python module of `$PYTHON_EXE`, as the merged deep n-well (64/18) less the n-well (64/20) for each island, and the merged deep n-well for the substrate junction.

| Diode | Well | Area (um2) | Perimeter (um) | Before |
|---|---|---|---|---|
| xdwelly | two Y islands, 1285.2 um2 and 187.1 um each | 2570.4 | 374.2 | 1352, 208 |
| xdwellxf | XF island | 1702.8 | 237.0 | 676, 104 |
| xddnw | deep n-well | 4891.8 | 558.3 | 3000, 220 |

The earlier values were not taken from the drawn wells. The previous layout, measured the same way, had 2537.9 um2 and 336.9 um on Y, the same 1702.8 um2 and 237.0 um on XF, and two deep n-wells of 4840.3 um2 in all. The 0.4 um lip of the n-well ring outside the deep n-well is not counted in xddnw.

These diodes use `sky130_fd_pr__diode_pw2nd_05v5`, the kit's n+ to p-well junction, with 1.35 fF/um2 at typical and zero bias. The kit's p-well to deep n-well junction (`sky130_fd_pr__model__parasitic__diode_pw2dn`) has 0.38 fF/um2, so the top level puts about 3.5 times the junction capacitance on Y and X (about 2.3 pF on X from the XF island). The model was left as it is.

## Results

`signoff run signoff/ccii.toml` on branch layout, commit 2d11e67, ends SIGNOFF PASS. It finds no DRC error in KLayout or Magic, and LVS matches 62 devices and 10 ports. The phase-margin row on the extracted netlist gives 63.7 to 72.8 degrees over the three corners and both loads, worst at slow with 20 pF. The previous layout gave 63.3 degrees there (`signoff run signoff/ccii.toml --only spec,pex` on a copy of commit ea050a8). The conveyor is 94,390 um2 with 3,228 fF of extracted wiring capacitance. The planted fault `layout_pair_out_of_well`, rewritten for the new row, is caught by LVS (VSS and XF shorted through the substrate).

The whole oscillator with the extracted conveyor and the new diodes, at commit 2d11e67, typical corner:

| Bench | Figure | New | CI run of commit ab9ce61 |
|---|---|---|---|
| wakeup | first edge | 10.10 us | 9.92 us |
| wakeup | second period error | 0.033% | 0.00046% |
| osc | period | 6.138 us | 6.14 us |
| osc | power | 9.40 uW | 9.40 uW |

These come from `signoff sim signoff/pitcap.toml wakeup --corner typical --samples 0 --out build/layout-wakeup` and the same command for `osc`. The other corners were not run.

Nothing failed on the way. Magic and the kit's KLayout deck accept n-well strips inside one deep n-well at this spacing.
