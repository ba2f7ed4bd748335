pitcap output gate, READY at several phases of the latch cycle

.include ../cells/control.spice
.include ../cells/steer.spice

* The latch is set by HI at 2, 4, 6 and 8 us and reset by LO at 3, 5, 7 and
* 9 us, so OUT should carry whole 1 us pulses. Each rig sees READY rise at
* its own time, around the rising edge of QB at 4 us and in both halves of the
* cycle. PD is released at 0.5 us.
.param tsharp=1n
.param tpulse=200n

VDD vdd 0 {vdd}

* drive power-down through 1 kohm, 10 ns edges
VPDSRC pdsrc 0 PWL(0 {vdd} 0.5u {vdd} 0.51u 0)

* copy the comparator output stage, so LO, HI and READY get real edges
.subckt stage VDD IN OUT
XI1N MID IN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI1P MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XI2N OUT MID 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI2P OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends

* one control block with its steer load, its own READY and the shared LO and HI
.subckt gaterig VDD PDSRC LO HI TREADY OUT params: supply=1.2 tready=1u
VREADYSRC READYSRC 0 PWL(0 0 {tready} 0 {tready+tsharp} {supply})
XREADY VDD READYSRC READY stage
RPD PDSRC PD 1k
XCTL VDD 0 PD READY LO HI CHG CHGB CLAMP PDB OUT control
XSTEER VDD 0 ZP ZN SENSE VL CHG CHGB CLAMP CLAMP steer
VSENSE SENSE 0 {0.625*supply}
VVL VL 0 {0.5*supply}
IZP VDD ZP 1.1u
IZN ZN 0 1.1u
COUT OUT 0 1p
.ends

* stand in for the comparators with short pulses through their output stage
VHISRC hisrc 0 PWL(0 0
+ 2u 0 {2u+tsharp} {vdd} {2u+tpulse} {vdd} {2u+tpulse+tsharp} 0
+ 4u 0 {4u+tsharp} {vdd} {4u+tpulse} {vdd} {4u+tpulse+tsharp} 0
+ 6u 0 {6u+tsharp} {vdd} {6u+tpulse} {vdd} {6u+tpulse+tsharp} 0
+ 8u 0 {8u+tsharp} {vdd} {8u+tpulse} {vdd} {8u+tpulse+tsharp} 0)
XHIDRV vdd hisrc hi stage
VLOSRC losrc 0 PWL(0 0
+ 3u 0 {3u+tsharp} {vdd} {3u+tpulse} {vdd} {3u+tpulse+tsharp} 0
+ 5u 0 {5u+tsharp} {vdd} {5u+tpulse} {vdd} {5u+tpulse+tsharp} 0
+ 7u 0 {7u+tsharp} {vdd} {7u+tpulse} {vdd} {7u+tpulse+tsharp} 0
+ 9u 0 {9u+tsharp} {vdd} {9u+tpulse} {vdd} {9u+tpulse+tsharp} 0)
XLODRV vdd losrc lo stage

* place READY from the middle of a low half to the middle of the next high half
XRIG1 vdd pdsrc lo hi t1 out1 gaterig supply={vdd} tready=3.5u
XRIG2 vdd pdsrc lo hi t2 out2 gaterig supply={vdd} tready=3.9u
XRIG3 vdd pdsrc lo hi t3 out3 gaterig supply={vdd} tready=3.995u
XRIG4 vdd pdsrc lo hi t4 out4 gaterig supply={vdd} tready=4.001u
XRIG5 vdd pdsrc lo hi t5 out5 gaterig supply={vdd} tready=4.003u
XRIG6 vdd pdsrc lo hi t6 out6 gaterig supply={vdd} tready=4.01u
XRIG7 vdd pdsrc lo hi t7 out7 gaterig supply={vdd} tready=4.1u
XRIG8 vdd pdsrc lo hi t8 out8 gaterig supply={vdd} tready=4.5u
XRIG9 vdd pdsrc lo hi t9 out9 gaterig supply={vdd} tready=4.99u

.tran 0.1n 10u 0 1n
.save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9)

* first OUT pulse of each rig, from PD release
.meas tran rise1 when v(out1)='vdd/2' rise=1 from=0.6u
.meas tran fall1 when v(out1)='vdd/2' fall=1 from=0.6u
.meas tran rise2 when v(out2)='vdd/2' rise=1 from=0.6u
.meas tran fall2 when v(out2)='vdd/2' fall=1 from=0.6u
.meas tran rise3 when v(out3)='vdd/2' rise=1 from=0.6u
.meas tran fall3 when v(out3)='vdd/2' fall=1 from=0.6u
.meas tran rise4 when v(out4)='vdd/2' rise=1 from=0.6u
.meas tran fall4 when v(out4)='vdd/2' fall=1 from=0.6u
.meas tran rise5 when v(out5)='vdd/2' rise=1 from=0.6u
.meas tran fall5 when v(out5)='vdd/2' fall=1 from=0.6u
.meas tran rise6 when v(out6)='vdd/2' rise=1 from=0.6u
.meas tran fall6 when v(out6)='vdd/2' fall=1 from=0.6u
.meas tran rise7 when v(out7)='vdd/2' rise=1 from=0.6u
.meas tran fall7 when v(out7)='vdd/2' fall=1 from=0.6u
.meas tran rise8 when v(out8)='vdd/2' rise=1 from=0.6u
.meas tran fall8 when v(out8)='vdd/2' fall=1 from=0.6u
.meas tran rise9 when v(out9)='vdd/2' rise=1 from=0.6u
.meas tran fall9 when v(out9)='vdd/2' fall=1 from=0.6u

* whole pulse, the last one of the first rig
.meas tran whole_rise when v(out1)='vdd/2' rise=1 from=7.5u
.meas tran whole_fall when v(out1)='vdd/2' fall=1 from=8.5u
.meas tran whole_pulse_ns param='(whole_fall - whole_rise)*1e9'

* narrowest first pulse against the whole one
.meas tran narrowest_ns param='min(min(min(fall1 - rise1, fall2 - rise2), min(fall3 - rise3, fall4 - rise4)), min(min(fall5 - rise5, fall6 - rise6), min(min(fall7 - rise7, fall8 - rise8), fall9 - rise9)))*1e9'
.meas tran narrowest_pulse_pct param='narrowest_ns/whole_pulse_ns*100'
.end
