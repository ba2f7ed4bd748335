* control
.subckt control VDD VSS PD READY LO HI CHG CHGB CLAMP PDB OUT

* A PMOS that is off in power-down with VDD across it is hvt or standard at
* L=0.18 or more, because a standard PMOS at L=0.15 leaks about 7 nA/um and
* an lvt one at L=0.35 about 200 nA/um at ff, 70 C, 1.3 V. Faster devices sit
* only where power-down leaves them on, or behind such a device in a stack.

* make PDB and CLAMP from PD
* W=1/0.5 because PDB spreads across the macro
XPDBP PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCLAMPP CLAMP PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLAMPN CLAMP PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set the latch, QB = not (LO or Q)
* The input-gated PMOS sits at VDD and the feedback-gated one at QB. In the other
* order the middle node is left at VDD while the input is high, and when the input
* falls it dumps that charge onto the low output and can flip the latch.
* L=0.2 on XSETP1 holds the power-down leakage of QB to picoamps
XSETP1 QB Q SET1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSETP2 SET1 LO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSETN1 QB LO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSETN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset the latch, Q = not (PDB and (HI or QB)) or PD
* PD forces Q high, so power-down holds the charge state whatever HI does.
* The lvt pull-up of Q is on in power-down and leaks only in the discharge
* state, about 0.15 uA on average at the fast corner.
XRSTP1 Q QB RST1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSTP2 RST1 HI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSTP3 Q PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTN1 Q HI RST2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTN2 Q QB RST2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTN3 RST2 PDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive CHGB from Q
* CHGB carries most of the steer gates, an estimated 50 fF. W=6 L=0.18 leaks
* about 0.1 nA at the fast corner while CHGB is held low. W=8 loaded Q more
* and was no faster.
XCHGBP CHGB Q VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCHGBN CHGB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive CHG from CHGB
* CHG follows CHGB by one small stage and keeps QB lightly loaded
XCHGP CHG CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHGN CHG CHGB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08

* latch READY into EN while QB is low
* The latch is shut while QB is high, so READY starts OUT only at a rising edge
* of QB and every OUT pulse is a whole half period of the latch, as in a
* latch-based clock gate.
XQBIP QBI QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQBIN QBI QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENIP1 ENI1 READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENIP2 ENB QB ENI1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENIN2 ENB QBI ENI2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENIN1 ENI2 READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENP EN ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENFP1 ENF1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENFP2 ENB QBI ENF1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENFN2 ENB QB ENF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XENFN1 ENF2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate OUT, OUTB = not (QB and EN)
XOUTBP OUTB QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XOUTBP2 OUTB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XOUTBN OUTB QB OUTBS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOUTBN2 OUTBS EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer OUT into 1 pF
* L=0.2 on XOUTP because OUT is held low in power-down
XOUTP OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XOUTN OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* add estimated wire load, PDB across the macro and the switch lines to steer
XWIREPDB PDB VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIRECHG CHG VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIRECHGB CHGB VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIRECLAMP CLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends
