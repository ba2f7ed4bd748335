* supply detector
.subckt supply_detector VDD VSS PD LOW

* A PMOS that is off in power-down with VDD across it is hvt or at L=0.18 or
* more, as in the control block.

* slow PD down for the sense gates
* The gates take the PD pin, never PDI, so PD high turns the detector off
* without latching it there. Without the filter, a 2 ns pulse on PD pulled
* TRIP down through the gates' channel charge and lifted LOW to 0.6 V at ff,
* 70 C, 1.3 V. 100 kohm keeps pulses of 30 ns or less away from LOW and adds
* about 75 ns to the release.
XFILTER PD PDSLOW VSS sky130_fd_pr__res_high_po w=0.35 l=100

* sense the supply with ten long PMOS
* Of the PMOS sizes tried, W=0.42 L=16 moves least between ss, 0 C and ff,
* 70 C, about 10% in Vsg at the 12 nA each that it carries at the trip.
XSENSE1 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE2 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE3 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE4 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE5 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE6 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE7 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE8 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE9 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSENSE10 TRIP PDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load TRIP to VSS
* 4.5 Mohm sets the rising trip, where the sense current lifts TRIP to the
* inverter's threshold. The last 2.25 Mohm count only while LOW is low, which
* lowers the falling trip by 30 to 37 mV. The load holds TRIP at VSS at any
* supply below the trip, so LOW starts high.
* Units of 1.125 Mohm spread the poly capacitance along the load, as drawn.
* That capacitance sets most of the release delay after a long power-down,
* 0.38 us at ss, 0 C, 1.1 V, which is why the load is not larger.
XLOAD1 TRIP LOAD1 VSS sky130_fd_pr__res_high_po w=0.35 l=1125
XLOAD2 LOAD1 LOAD2 VSS sky130_fd_pr__res_high_po w=0.35 l=1125
XLOAD3 LOAD2 LOAD3 VSS sky130_fd_pr__res_high_po w=0.35 l=1125
XLOAD4 LOAD3 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=1125
XHYST1 TAP HYST VSS sky130_fd_pr__res_high_po w=0.35 l=1125
XHYST2 HYST VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1125

* short XHYST1 and XHYST2 while LOW is high
* W=0.42 L=0.5 is 15 to 19 kohm against 2.25 Mohm with LOW at 1 V
XSHORT TAP LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive LOW from TRIP
* The pair puts the threshold near VDD/2 at the trip, at every corner
XINVP LOW TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINVN LOW TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* carry LOW up with the supply
* Below about 0.5 V the inverter's PMOS cannot charge LOW on a 10 us ramp.
* About 20 fF to VDD holds LOW above 0.8 VDD there.
XHOLD LOW VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
