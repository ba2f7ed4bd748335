* comparator
.subckt comparator VDD VSS VBN INP INN OUT PD PDB

* tail, four bias units
XT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* diode loads with cross-coupled pair
XLA A A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLB B B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XXA A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58
XXB B A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 as=0.435 ad=0.435 ps=3.58 pd=3.58

* second stage
XPA C1 A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPB C B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNA C1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNB C C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output inverters
XI1N D C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI1P D C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XI2N E D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI2P E D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XI3N OUT E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI3P OUT E VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* power-down clamps
XSA A PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSB B PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSC C PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSM C1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends
