* steer
.subckt steer VDD VSS ZP ZN SENSE VL CHG CHGB CLAMP HOLD

* connect ZP to SENSE while charging
* An lvt PMOS carries the current with millivolts of drop near VH at 1.1 V.
* L=0.5 because L=0.35 would leak about 0.2 nA from SENSE while open at ff, 70 C.
XZPP ZP CHGB SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum NMOS, it only helps below about 0.4 V at wake-up
XZPN ZP CHG SENSE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* park ZP on VSS while discharging
XZPPARK ZP CHGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* connect ZN to SENSE while discharging
* NMOS only, because a PMOS from ZN parked on VDD would sit at Vsg=0, where an
* lvt PMOS leaks tens of nA at ff, 70 C. With its gate on VDD the pair acts as
* a cascode, so ZN sits near VDD - 0.65 V at the top of the window. Two
* stacked W=4 devices keep the power-down leakage from ZN into SENSE under 0.1 nA.
XZN1 SENSE CHGB ZNMID VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XZN2 ZNMID CHGB ZN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park ZN on VDD while charging
* L=0.35 for leakage while open
XZNPARK ZN CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold SENSE at VSS in power-down and for the hold after release
* Z+ runs into this switch during the hold. At large sensor capacitance the hold makes the
* first charge ramp, and so the first OUT edge, end after READY.
* Two stacked L=0.5 devices leak about 2 pA from SENSE while open at ff, 70 C, 1.3 V,
* and drop about 40 mV at 1.5 uA at ss, 0 C, 1.1 V (plain ngspice operating points).
XHOLD1 SENSE HOLD HOLDMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLD2 HOLDMID HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* tie SENSE to VL in power-down
XCLAMP SENSE CLAMP VL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
