* control
.subckt control VDD VSS PD LO HI CHG CHGB CLAMP PDB OUT

* Every PMOS is hvt. A standard PMOS at L=0.15 leaks about 8 nA/um at ff,
* 70 C, 1.3 V, and bias, control and steer share about 3 nA in power-down.

* make PDB and CLAMP from PD
* W=1/0.5 because PDB spreads across the macro
XPDBP PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCLAMPP CLAMP PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMPN CLAMP PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set the latch, QB = not (LO or PD or Q)
* W=1 in the three-high PMOS stack, minimum elsewhere
XSETP1 SET1 PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSETP2 SET2 LO SET1 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSETP3 QB Q SET2 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSETN1 QB LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSETN2 QB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSETN3 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset the latch, Q = not (HI and PDB or QB)
* HI only resets while PDB is high, so PD holds the charge state
XRSTP1 RST1 QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTP2 Q HI RST1 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTP3 Q PDB RST1 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTN1 Q HI RST2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTN2 RST2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTN3 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive the switches, one gate from each latch node
XCHGP CHG QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHGN CHG QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCHGBP CHGB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHGBN CHGB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffer OUT into 1 pF
* W=12 hvt PMOS for a rise near 20 ns at the slow corner, where W=4 gave 64 ns
XOUTBP OUTB QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOUTBN OUTB QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUTP OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XOUTN OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* add estimated wire load, PDB across the macro and the switch lines to steer
XWIREPDB PDB VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIRECHG CHG VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIRECHGB CHGB VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIRECLAMP CLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends
