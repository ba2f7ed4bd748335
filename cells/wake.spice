* wake
.subckt wake VDD VSS VBN PD LOW PDI PDB READY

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
XSTRP STRETCH PDRAWB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* precharge the timer in power-down
* W=2 L=0.15 recharges it within a 100 ns power-down pulse
XPRE TIMER PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* discharge it with one 50 nA bias unit
* 0.8 pF from VDD to the inverter threshold takes about 13 us at 1.2 V
XDISCHARGE TIMER VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTIMER TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* square up READY
* L=1 on the first inverter keeps its crossover current small on the slow ramp
XINV1P TIMERB TIMER VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV1N TIMERB TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV2P READYB TIMERB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV2N READYB TIMERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV3P READY READYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINV3N READY READYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* add estimated wire load, READY to the control block
XWIREREADY READY VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends
