pitcap wake cell, stretch, timer and the shortest power-down that counts

.include ../cells/wake.spice
.param vdd=1.2

VDD vdd 0 {vdd}

* one wake cell with PDB made as in the control block, READY and HOLD loaded as in the macro
.subckt wakerig VDD PDSRC PDI HOLD READY
RPD PDSRC PD 1k
XWAKE VDD 0 PD 0 PDI PDB HOLD READY wake
XPDBP PDB PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBN PDB PDI 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGATEP GATE READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGATEN GATE READY 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLDN1 HOLDLOAD HOLD HOLDMID 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHOLDN2 HOLDMID HOLD 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* release from a long power-down at 1 us
VLONG long 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
XLONG vdd long pdi hold ready wakerig

* short pulses at 1 us, 1 ns edges
VP2 p2 0 PWL(0 0 1u 0 1.001u {vdd} 1.002u {vdd} 1.003u 0)
XP2 vdd p2 pdi2 hold2 ready2 wakerig
VP3 p3 0 PWL(0 0 1u 0 1.001u {vdd} 1.003u {vdd} 1.004u 0)
XP3 vdd p3 pdi3 hold3 ready3 wakerig
VP5 p5 0 PWL(0 0 1u 0 1.001u {vdd} 1.005u {vdd} 1.006u 0)
XP5 vdd p5 pdi5 hold5 ready5 wakerig
VP8 p8 0 PWL(0 0 1u 0 1.001u {vdd} 1.008u {vdd} 1.009u 0)
XP8 vdd p8 pdi8 hold8 ready8 wakerig
VP12 p12 0 PWL(0 0 1u 0 1.001u {vdd} 1.012u {vdd} 1.013u 0)
XP12 vdd p12 pdi12 hold12 ready12 wakerig
VP20 p20 0 PWL(0 0 1u 0 1.001u {vdd} 1.020u {vdd} 1.021u 0)
XP20 vdd p20 pdi20 hold20 ready20 wakerig
VP30 p30 0 PWL(0 0 1u 0 1.001u {vdd} 1.030u {vdd} 1.031u 0)
XP30 vdd p30 pdi30 hold30 ready30 wakerig
VP50 p50 0 PWL(0 0 1u 0 1.001u {vdd} 1.050u {vdd} 1.051u 0)
XP50 vdd p50 pdi50 hold50 ready50 wakerig

.tran 0.1n 20u 0 2n
.save v(long) v(pdi) v(hold) v(ready) v(xlong.xwake.timer) v(xlong.xwake.timerb) v(pdi2) v(pdi3) v(pdi5) v(pdi8) v(pdi12) v(pdi20) v(pdi30) v(pdi50)

* release from the long power-down
.meas tran release when v(long)='vdd/2' fall=1
.meas tran pdi_fall when v(pdi)='vdd/2' fall=1
.meas tran ready_rise when v(ready)='vdd/2' rise=1
.meas tran hold_fall when v(hold)='vdd/2' fall=1
.meas tran hold_us param='(hold_fall - pdi_fall)*1e6'
.meas tran stretch_us param='(pdi_fall - release)*1e6'
.meas tran timer_us param='(ready_rise - pdi_fall)*1e6'
.meas tran release_to_ready_us param='(ready_rise - release)*1e6'
.meas tran timer_trip_v find v(xlong.xwake.timer) when v(xlong.xwake.timerb)='vdd/2' rise=1
.meas tran t80 when v(xlong.xwake.timer)='0.8*vdd' fall=1
.meas tran t60 when v(xlong.xwake.timer)='0.6*vdd' fall=1
.meas tran rc_us param='(t60 - t80)/0.28768*1e6'

* highest PDI after each short pulse
.meas tran pdi2_max max v(pdi2) from=1u to=3u
.meas tran pdi3_max max v(pdi3) from=1u to=3u
.meas tran pdi5_max max v(pdi5) from=1u to=3u
.meas tran pdi8_max max v(pdi8) from=1u to=3u
.meas tran pdi12_max max v(pdi12) from=1u to=3u
.meas tran pdi20_max max v(pdi20) from=1u to=3u
.meas tran pdi30_max max v(pdi30) from=1u to=3u
.meas tran pdi50_max max v(pdi50) from=1u to=3u

.control
run
quit
.endc
.end
