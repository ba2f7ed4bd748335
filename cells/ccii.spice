* ccii
.subckt ccii VDD VSS IBC Y X XF ZP ZN PD PDB

* input pair bias
* W=5 L=5 on MR, M1, M2: 1:1 copies of IBC, small gate load so IBC charges in about 1 us
XMR IBC IBC VSS Y sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* bulk-driven pair
XM1 D1 IBC VSS Y sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2 D2 IBC VSS XF sky130_fd_pr__nfet_01v8 w=5 l=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* loads with crossed bodies
* W/L=20 keeps Vsg, the forward bias of each load's source junction, near 0.28 V at typical
XM3 D1 G34 VDD D2 sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM4 D2 G34 VDD D1 sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
* 300 kohm gives gmb R near 0.4 at typical, which keeps the D1 and D2 pole above the loop's unity gain at the slow corner
XR1 D1 G34 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XR2 D2 G34 VSS sky130_fd_pr__res_high_po w=0.35 l=300

* second stage
* Bodies on G34 give M9 to M11 the loads' threshold, so each copies half of M3's current.
* Self-cascodes (L=0.5 upper devices) raise the gain of X3.
XM9 S9 D1 VDD G34 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM9C N78 D1 S9 G34 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM10 S10 D2 VDD G34 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM10C X3 D2 S10 G34 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM7 S7 N78 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7C N78 N78 S7 VSS sky130_fd_pr__nfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58
XM8 S8 N78 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM8C X3 N78 S8 VSS sky130_fd_pr__nfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58

* pull-down drive, in phase with X3
XM11 NAB D2 VDD G34 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM12 NAB NAB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* cascode bias
* M13 at the current density of M14 and a wide M15 put M14's drain about one Vsg below VDD
XM19 VC N78 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM13 G13 G13 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.33 l=8 as=0.386 ad=0.386 ps=3.24 pd=3.24
XM15 VC VC G13 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* X branch
* L=4 on the pull-ups, a compromise between output resistance and the slew load on X3
XM14 A X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM16 X VC A VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* quarter-size copy of M12, about 25 nA of class-AB idle current
XM18 X NAB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Cc about 1 pF, Miller across the output stage
XCC X3 X sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Z+ replica
XM21 ZP X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM23 ZP NAB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Z- replica, cascoded like the X branch
XM24 B X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM25 T VC B VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM26 T NAB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Z- mirror, self-biased cascode
* RB drops about 0.1 V, so both mirror drains sit near 0.14 V whatever ZN does
* lvt keeps T low enough for M25 to stay saturated at 1.1 V
XRB T U VSS sky130_fd_pr__res_high_po w=0.35 l=100
XM27 U T P1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM28 P1 U VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM29 P2 U VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM30 ZN T P2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* power-down clamps
* L=0.5 for low off leakage at the fast corner
XS1 IBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS2 G34 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS3 X3 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS4 VC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS5 N78 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS6 NAB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS7 U PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* end dummies, drains and sources on their own well
XDMR1 Y VSS Y Y sky130_fd_pr__nfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDM11 Y VSS Y Y sky130_fd_pr__nfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDM21 XF VSS XF XF sky130_fd_pr__nfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDM22 XF VSS XF XF sky130_fd_pr__nfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* well junctions, one p-well for each bulk-driven device
* rs_int=0 because the default series resistance makes the diode current numerically noisy (uA steps)
XDR Y VDD sky130_fd_pr__diode_pw2nd_05v5 area=81 perim=36 rs_int=0
XD1 Y VDD sky130_fd_pr__diode_pw2nd_05v5 area=81 perim=36 rs_int=0
XD2 XF VDD sky130_fd_pr__diode_pw2nd_05v5 area=81 perim=36 rs_int=0
XDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1200 perim=140

* estimated wire load on X3, which runs to the X, Z+ and Z- pull-ups
XWIREX3 X3 VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
