* comparator
.subckt comparator VDD VSS VBN INP INN OUT PD PDB

* tail, eight bias units
* 400 nA holds the delay near 36 ns at 10 pF and the current under 1.2 uA
XT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT8 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair
* W=16 keeps 130 mV on the lower comparator's tail at ss, 0 C, 1.1 V
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* switched supply
* W=4 for under 15 mV of drop at ss, L=0.35 for picoamp leakage
XHD VDDSW PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* diode loads
* Plain diodes keep A and B within a few nUT of balance even when the input
* is overdriven, and cross-coupling would pull the off side to the rail.
* L=0.5 for a small gate load on A and B
XLA A A VDDSW VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLB B B VDDSW VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second stage
* W=2 for a mirror ratio of 2 against the diode loads
XPA C1 A VDDSW VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPB C B VDDSW VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* W=0.5 L=0.5 for a small gate load on C
XNA C1 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XNB C C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* third stage
* XQ and XN3 repeat XPA and XNA, so D switches where C equals C1 and
* the mirrors' channel-length modulation adds no offset at any supply.
XQ D A VDDSW VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN3 D C VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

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
