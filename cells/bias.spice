* bias
.subckt bias VDD VSS IB PD PDB IBC IBS VBN

* join IB to the reference diode
* w=0.35 l=1 is about 1.96 kohm, 0.4 mV at 200 nA
XLINK IB VBN VSS sky130_fd_pr__res_high_po w=0.35 l=1

* set VBN with 4 units of 50 nA
* W=1 L=2 is the unit that the comparator tails repeat
XREF1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF4 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy 100 nA toward the PMOS diode
* 2 units, so the branch costs 100 nA and the mirror below doubles it
XCOPY1 CASCODE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCOPY2 CASCODE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The cascode gate sits on VBN itself. W=10 lvt in weak inversion holds the
* copy drains near 0.15 V at every supply, which the PMOS diode alone cannot
* do at 1.1 V.
XCAS MIRROR VBN CASCODE VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror 1:2 into IBC
* lvt for Vsg near 0.5 V, L=8 for output resistance against the IBC swing
XDIODE MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUT1 IBC MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUT2 IBC MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy about 50 nA into the conveyor's start-up sense
* L=16 halves the current of an L=8 leg
XSENSE IBS MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp both bias gates in power-down
* IB returns to VSS through XOFFN, about 1 mV at 200 nA
XOFFN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFP MIRROR PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* add estimated wire load, VBN to both comparators and IBC to the conveyor
XWIREVBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIREIBC IBC VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends
