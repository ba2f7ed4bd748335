* rx
.subckt rx X VSS

* series chain of 16.6 kohm units, 166 kohm at typical; add or remove units to trim
XR1 X n1 VSS sky130_fd_pr__res_high_po w=1 l=50
XR2 n1 n2 VSS sky130_fd_pr__res_high_po w=1 l=50
XR3 n2 n3 VSS sky130_fd_pr__res_high_po w=1 l=50
XR4 n3 n4 VSS sky130_fd_pr__res_high_po w=1 l=50
XR5 n4 n5 VSS sky130_fd_pr__res_high_po w=1 l=50
XR6 n5 n6 VSS sky130_fd_pr__res_high_po w=1 l=50
XR7 n6 n7 VSS sky130_fd_pr__res_high_po w=1 l=50
XR8 n7 n8 VSS sky130_fd_pr__res_high_po w=1 l=50
XR9 n8 n9 VSS sky130_fd_pr__res_high_po w=1 l=50
XR10 n9 VSS VSS sky130_fd_pr__res_high_po w=1 l=50
.ends
