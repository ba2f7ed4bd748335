* ccii
.subckt ccii VDD VSS IBC IBS Y X XF ZP ZN PD PDB CHOP VBN

* input pair bias
* W=20 L=20 on MR, M1 and M2 for threshold match, referred to Y by gm/gmb of about 3.6
XMR IBC IBC VSS Y sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* bulk-driven pair
XM1 D1 IBC VSS Y sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM2 D2 IBC VSS XF sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* chopper clock, buffered so that the switch gates do not load the latch
* L=0.18, because one device of each inverter is off with VDD across it in power-down
XCKBP CB CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCKBN CB CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCKAP CA CB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCKAN CA CB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42

* loads with crossed bodies
* W/L=20 keeps Vsg, the forward bias of each load's body junction, under 0.4 V at the slow corner.
* RS3 and RS4 (1 Mohm, about 0.2 V) cut the loads' share of the offset by about 7.
XRS3 VDD S3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRS4 VDD S4 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XM3 D1 G34 S3 D2 sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM4 D2 G34 S4 D1 sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XR1 D1 G34 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XR2 D2 G34 VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* second stage, an NMOS pair into a PMOS mirror
* L=14 on the mirror gives it about the Vsg of M14, so the diode node NL sits within about 27 mV of
* X3 at every corner and supply. The stage then needs almost no input to hold X3, and a swap moves
* little charge. RT between the two sources divides the pair's gm by about 2.5 and widens its input
* range without a drop across it in balance, so the tails keep their headroom at 1.1 V. It also
* raises the tails' and the mirror's share of the offset in each chop state, which the chopper
* cancels.
XMT1 T9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT2 T10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRT T9 T10 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM9 Q9 G9 T9 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM10 Q10 G10 T10 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7 Q7 NL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=14 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM8 Q8 NL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=14 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second-stage chopper, the pair's gates swap between D1 and D2, and the pair and the mirror
* between NL and X3, so their offsets change sign with CHOP while D1 always reaches NL
XSG9A G9 CA D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSG9AP G9 CB D1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSG10A G10 CA D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSG10AP G10 CB D2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSG9B G9 CB D2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSG9BP G9 CA D2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSG10B G10 CB D1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSG10BP G10 CA D1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSQ9A Q9 CA NL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSQ9AP Q9 CB NL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSQ10A Q10 CA X3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSQ10AP Q10 CB X3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSQ9B Q9 CB X3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSQ9BP Q9 CA X3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSQ10B Q10 CB NL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSQ10BP Q10 CA NL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSQ7A Q7 CA NL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSQ7AP Q7 CB NL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSQ8A Q8 CA X3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSQ8AP Q8 CB X3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSQ7B Q7 CB X3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSQ7BP Q7 CA X3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSQ8B Q8 CB NL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSQ8BP Q8 CA NL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pull-down drive, in phase with X3
XRS11 VDD R11 VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM11 NAB D2 R11 G34 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM12 NAB NAB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* cascode bias
* VC sits about 0.45 V plus one Vsg below VDD, and part of that drop follows 0.15 VDD / RX
* through M19 on the Z- mirror gate. M14 then sees about the same Vsd change over supply as
* M21 at 0.625 VDD. VC rests at VSS in power-down, so the cascodes are already on at release
* and the X branch cannot wait on a VC that U has not yet pulled down.
* W=1 L=0.5 switch opens the RC branch in power-down
XSRC VRC PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRC VRC P15 VSS sky130_fd_pr__res_high_po w=0.35 l=3300
XM15 VC VC P15 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* W=1.6 and 3.6 put more of the RC drop on the X-following share, which takes the Z+ ratio
* drift in the loop at slow from 0.23% to 0.09%
XM19 VC U VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 as=0.464 ad=0.464 ps=3.78 pd=3.78
XM19S VC NAB VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=8 as=1.044 ad=1.044 ps=7.78 pd=7.78

* X branch
* L=4 on the pull-ups, a compromise between output resistance and the slew load on X3
XM14 A X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM16 X VC A VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* quarter-size copy of M12, about 25 nA of class-AB idle current
XM18 X NAB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 18 by 18 um with 1.4 Mohm in series holds the phase margin near 60 deg at ss, 0 C, 1.3 V, where
* the loop is fastest. The bottom plate, with its parasitic to the substrate, sits on X3 and not on XC.
XCC XC X3 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRZ XC X VSS sky130_fd_pr__res_high_po w=0.35 l=700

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

* start-up aid
* AID is set by PD and cleared once MRS, an 8/20 copy of MR in the same p-well, sinks more than
* the 50 nA sense leg of the bias block. By sizing that happens short of the final IBC, where
* MRS would carry 80 nA. While AID is high, resistor-limited currents pull IBC and NAB up
* and G34 and X3 down. Their size sets only the slew; AID ends on the sensed bias, not on a time.
XMRS IBS IBC VSS Y sky130_fd_pr__nfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
XIBSC IBS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* sense inverter
* L=1 keeps its crossover current small while IBS falls slowly
XDETP DET IBS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XDETN DET IBS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* hold AID from power-down until DET, AID = not (DET or AIDB), AIDB = not (PD or AID)
* XAIDBP1, XAIDBP2 and XAIDPP are off with VDD across them in power-down, so they take L=0.18,
* which cuts their leakage at ff, 1.3 V, 70 C from about 1.4 nA to 0.2 nA.
XAIDP1 AID1 DET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XAIDP2 AID AIDB AID1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XAIDN1 AID DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAIDN2 AID AIDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAIDBP1 AIDB1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
XAIDBP2 AIDB AID AIDB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
XAIDBN1 AIDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAIDBN2 AIDB AID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* gate the aid with PDB, AIDN = not (AID and PDB), AIDP = not AIDN
* AID is already high in power-down, where the pushed nodes sit on their clamps.
XAIDNP1 AIDN AID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAIDNP2 AIDN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAIDNN1 AIDN AID AIDN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAIDNN2 AIDN1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAIDPP AIDP AIDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAIDPN AIDP AIDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* push IBC up, about 2.2 uA at release (1.3 to 2.7 uA over the corners), less as IBC rises
XAIS AI AIDN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRAI AI IBC VSS sky130_fd_pr__res_high_po w=0.35 l=500

* push NAB up, into its diode
XANS AN AIDN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRAN AN NAB VSS sky130_fd_pr__res_high_po w=0.35 l=2000

* pull G34 and X3 down
* Without the G34 pull the rising IBC lifts D1, D2 and G34 above VDD and the loads stay off.
* 4 and 8 Mohm: with half these values X overshot to 0.52 V after the aid at ff, 70 C with res
* high and cap low, and the loop took 10 us to recover.
XAGS AG AIDP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRAG G34 AG VSS sky130_fd_pr__res_high_po w=0.35 l=4000
XAXS AX AIDP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRAX X3 AX VSS sky130_fd_pr__res_high_po w=0.35 l=8000

* power-down clamps
* L=0.5 for low off leakage at the fast corner
XS1 IBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS2 G34 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS3 X3 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS4 VC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS5 NL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS6 NAB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XS7 U PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* end dummies, drains and sources on their own well
XDMR1 Y VSS Y Y sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDM11 Y VSS Y Y sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDM21 XF VSS XF XF sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XDM22 XF VSS XF XF sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Magic extracts no well junction, so the p-well to deep n-well junctions of Y and XF and the
* deep n-well to substrate junction sit in ccii_wells, which the top level and the conveyor's
* testbenches place beside this cell.
.ends
