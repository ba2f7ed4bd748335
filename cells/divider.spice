* divider
.subckt divider VDD VSS PDB Y VL VH

* drive the top switch from PDB
* L=0.5 for leakage, the switch gate is the only load
XINVP SWITCHGATE PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINVN SWITCHGATE PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* open the string at the top in power-down
* L=0.5 because at L=0.15 this switch leaks about 40 nA at ff, 1.3 V, 70 C,
* against about 2 pA at L=0.5. W=8 gives about 4 kohm at typical and 13 kohm
* at ss, 1.1 V, 0 C, near 0.5% of the string, which scales every tap alike.
XSWITCH TOP SWITCHGATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stack 20 equal units, counted from VSS
* w=0.35 l=120 is about 119 kohm a unit, 0.5 uA at 1.2 V
XR1 N1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR2 N2 N1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR3 Y N2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR4 N4 Y VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR5 N5 N4 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR6 N6 N5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR7 N7 N6 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR8 N8 N7 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR9 N9 N8 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR10 VL N9 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR11 N11 VL VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR12 N12 N11 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR13 N13 N12 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR14 N14 N13 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR15 VH N14 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR16 N16 VH VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR17 N17 N16 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR18 N18 N17 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR19 N19 N18 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XR20 TOP N19 VSS sky130_fd_pr__res_high_po w=0.35 l=120

* add estimated wire load on each tap
XWIREY Y VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIREVL VL VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIREVH VH VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends
