* comparator
.subckt comparator VDD VSS VBN INP INN OUT PD PDB

* core tail, eight bias units
XT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT8 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* preamplifier tail, sixteen bias units
XPT1 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT2 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT3 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT4 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT5 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT6 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT7 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT8 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT9 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT10 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT11 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT12 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT13 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT14 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT15 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPT16 PTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* preamplifier pair
* W=32 L=1 gives about 1.2 mV of random offset, the largest share left.
* A larger pair kicks VL harder, because PTAIL follows SENSE down the whole
* ramp and couples through the VL-side gate into the divider. At W=64 the
* lower comparator's delay reached 150 ns at the slow corner.
XP1 PA INP PTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16
XP2 PB INN PTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16

* preamplifier loads
* Poly loads have no threshold to mismatch. About 0.75 Mohm drops 0.3 V at
* 400 nA, a gain near 9 (drop over nUT), so the core's own offset reaches
* the input divided by that gain. The drop does not follow VDD, so the
* core sits 0.3 V below the supply on both comparators. Their own model
* carries the poly capacitance of PA and PB, which sets most of the delay,
* so the current was raised rather than the resistance.
XRA PA VDDSW VSS sky130_fd_pr__res_high_po w=0.35 l=750
XRB PB VDDSW VSS sky130_fd_pr__res_high_po w=0.35 l=750

* core pair, crossed so that OUT keeps its sense
* W=8 L=0.5 for a small gate load on PA and PB
XM1 A PB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
XM2 B PA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58

* switched supply
* W=4 for a small drop, L=0.35 for picoamp leakage
XHD VDDSW PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* diode loads
* Plain diodes keep A and B within a few nUT of balance even when the input
* is overdriven, and cross-coupling would pull the off side to the rail.
* L=0.5 for a small gate load on A and B
* Every mirror device of the core stands on a poly resistor that drops
* about 80 mV, which divides its threshold mismatch by about 3.3 without
* adding gate area on A, B or C1. The resistors scale inversely with the
* current, so each pair of mirror sides keeps its current density.
XLA A A SLA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRLA SLA VDDSW VSS sky130_fd_pr__res_high_po w=0.35 l=400
XLB B B SLB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRLB SLB VDDSW VSS sky130_fd_pr__res_high_po w=0.35 l=400

* second stage
* W=2 for a mirror ratio of 2 against the diode loads
XPA C1 A SPA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRPA SPA VDDSW VSS sky130_fd_pr__res_high_po w=0.35 l=200
XPB C B SPB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRPB SPB VDDSW VSS sky130_fd_pr__res_high_po w=0.35 l=200
* W=0.5 L=0.5 for a small gate load on C
XNA C1 C1 SNA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XRNA SNA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XNB C C1 SNB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XRNB SNB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* third stage
* XQ and XN3 repeat XPA and XNA, so D switches where C equals C1 and
* the mirrors' channel-length modulation adds no offset at any supply.
* Their resistors repeat those of XPA and XNA for the same reason.
XQ D A SQ VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRQ SQ VDDSW VSS sky130_fd_pr__res_high_po w=0.35 l=200
XN3 D C SN3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XRN3 SN3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* output buffer
* L=0.15 on XI1P puts the buffer threshold near C1.
* The last pull-up sits on the switched supply because a short pfet_01v8
* leaks 6 nA at ff, 70 C while OUT is held low in power-down.
XI1N E D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI1P E D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XI2N OUT E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI2P OUT E VDDSW VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* power-down clamps
* A and B are held on the switched supply, not on VDD, because the
* low-threshold mirrors would otherwise leak tens of nA at ff, 70 C.
* L=0.35 on the PMOS clamps for leakage, minimum size elsewhere
XSA A PDB VDDSW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSB B PDB VDDSW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSM C1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSC C PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSD D PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* release hold
* HOLD is charged to VDD in power-down and keeps D low after release until
* one bias unit has discharged it, about 1 us at 50 nA into 50 fF. Without
* it, D floated up through XQ while the tail was still starved and OUT
* pulsed high. The timing follows the bias current, so the hold ends only
* once the tail runs.
XHC HOLD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XHT HOLD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XHCAP HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XHD2 D HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends
