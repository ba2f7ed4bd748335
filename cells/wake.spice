* wake
.subckt wake VDD VSS PD LOW PDI PDB HOLD READY

* A PMOS that is off in power-down with VDD across it is hvt or at L=0.18 or
* more, as in the control block.

* merge PD with the supply detector, PDRAWB = not (PD or LOW)
XPDRP1 PDRAW1 PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDRP2 PDRAWB LOW PDRAW1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDRN1 PDRAWB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDRN2 PDRAWB LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stretch PD by about 1 us
* A short pulse would leave the conveyor half reset, a state its start-up aid cannot read, so
* every block sees PDI, which lasts until CSTRETCH has discharged through RSTRETCH.
* Nothing conducts in power-down, where the discharge switch is off.
XSTRP STRETCH PDRAWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98
XSTRN STRETCH PDRAWB STRD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSTRETCH STRD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCSTRETCH STRETCH VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* square up the stretch, Schmitt trigger with SCHB low while STRETCH is high
* PDI follows STRETCH alone, so a PD pulse either starts a whole stretch or
* leaves PDI low. The feedback devices set the hysteresis.
XSCHP1 SCHP STRETCH VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSCHP2 SCHB STRETCH SCHP VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSCHPF SCHP SCHB VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSCHN1 SCHN STRETCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSCHN2 SCHB STRETCH SCHN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSCHNF SCHN SCHB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* drive PDI
XPDIP PDI SCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDIN PDI SCHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge both timers in power-down
* W=2 L=0.15 recharges them within the shortest stretch
XPREHOLD HOLDT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRETIMER TIMER PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge them through res_high_po after release
* Each node falls from VDD through its resistor to a switch at VSS, so it takes R C ln(VDD/Vtrip)
* at any supply. The capacitors are lvt gates, so the MIM corner does not move the times. Their
* capacitance is about 13% lower near the trip than at VDD at ss, 0 C. Both timers use the same
* devices, so the hold stays about 0.53 of the timer at every corner.
XRHOLD HOLDT HOLDD VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XSWHOLD HOLDD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCHOLD VSS HOLDT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=33 l=20 ad=9.57 as=9.57 pd=66.58 ps=66.58
XRTIMER TIMER TIMD VSS sky130_fd_pr__res_high_po w=0.35 l=4000
XSWTIMER TIMD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCTIMER VSS TIMER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=31 l=20 ad=8.99 as=8.99 pd=62.58 ps=62.58

* square up HOLD, high while HOLDT is high
* The first inverter of each timer is lvt with L=1. lvt keeps its trip between 0.48 and 0.56 of
* VDD over the corners and crossings, and L=1 keeps the crossover current small on the slow ramp.
XHOLD1P HOLDB HOLDT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XHOLD1N HOLDB HOLDT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLD2P HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLD2N HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* square up READY, high once TIMER is low
XINV1P TIMERB TIMER VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XINV1N TIMERB TIMER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV2P READYB TIMERB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV2N READYB TIMERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV3P READY READYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV3N READY READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* add estimated wire load, READY to the control block and HOLD to the steer block
XWIREREADY READY VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XWIREHOLD HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends
