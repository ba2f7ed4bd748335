* comparator delays and offsets for the period model
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.param vdd=1.2
.param slopelo=0.1e6 slopehi=0.1e6
.param tstart=0.3u lostart=0.75 loend=0.25 histart=0.5 hiend=1.0
.param lotime={abs(loend-lostart)*vdd/slopelo} hitime={abs(hiend-histart)*vdd/slopehi}

* supplies, bias current and power-down held off
vsupply vdd 0 {vdd}
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vmid mid 0 {vdd/2}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias and taps
xbias vdd 0 ib pd pdb ibc ibs vbn bias
xdivider vdd 0 pdb ytap vl vh divider
vibc ibc 0 0

* sensor ramps at the loop's slopes through the sensor's 1 kohm
vramplo ramplo 0 dc {lostart*vdd} pwl(0 {lostart*vdd} {tstart} {lostart*vdd} {tstart+lotime} {loend*vdd})
rsensorlo ramplo senselo 1k
vramphi ramphi 0 dc {histart*vdd} pwl(0 {histart*vdd} {tstart} {histart*vdd} {tstart+hitime} {hiend*vdd})
rsensorhi ramphi sensehi 1k

* both comparators on the shared taps
xlower vdd 0 vbn vl senselo lo pd pdb comparator
xupper vdd 0 vbn sensehi vh hi pd pdb comparator

* latch input gates as loads
xlgn lgate lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xlgp lgate lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xhgn hgate hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xhgp hgate hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

.control
* offsets from DC sweeps of each sensor node against its own tap
* Every DC point here needs gmin stepping, so each trip point is found in
* 1 mV steps over 20 mV, then 0.1 mV steps, and pinned in 10 uV steps on the
* grid of one 10 uV sweep over the 20 mV.
op
setplot const
let model_offset_lo_mv = 0
let model_offset_hi_mv = 0
let vlnow = op1.v(vl)
let vhnow = op1.v(vh)
let lofrom = vlnow - 0.01
let loto = vlnow + 0.01
let hifrom = vhnow - 0.01
let hito = vhnow + 0.01
let near = 0
let nearfrom = 0
let nearto = 0

* lower comparator
dc vramplo $&lofrom $&loto 1m
meas dc coarselo when v(lo)=v(mid) cross=1
let const.nearfrom = coarselo - 1.1e-3
let const.nearto = coarselo + 1.1e-3
setplot const
dc vramplo $&nearfrom $&nearto 0.1m
meas dc nearlo when v(lo)=v(mid) cross=1
let const.near = nearlo
setplot const
let nearfrom = lofrom + floor((near - 0.12e-3 - lofrom) / 10e-6) * 10e-6
let nearto = nearfrom + 0.25e-3
dc vramplo $&nearfrom $&nearto 10u
meas dc triplo when v(lo)=v(mid) cross=1
let const.model_offset_lo_mv = (triplo - const.vlnow) * 1e3
setplot const

* upper comparator
dc vramphi $&hifrom $&hito 1m
meas dc coarsehi when v(hi)=v(mid) cross=1
let const.nearfrom = coarsehi - 1.1e-3
let const.nearto = coarsehi + 1.1e-3
setplot const
dc vramphi $&nearfrom $&nearto 0.1m
meas dc nearhi when v(hi)=v(mid) cross=1
let const.near = nearhi
setplot const
let nearfrom = hifrom + floor((near - 0.12e-3 - hifrom) / 10e-6) * 10e-6
let nearto = nearfrom + 0.25e-3
dc vramphi $&nearfrom $&nearto 10u
meas dc triphi when v(hi)=v(mid) cross=1
let const.model_offset_hi_mv = (triphi - const.vhnow) * 1e3
setplot const
print model_offset_lo_mv model_offset_hi_mv

* delays on the loop's ramps
* Each crossing is timed against its tap before the ramp starts, because the
* preamplifier kicks the tap as the ramp passes and the loop sees that as delay.
tran 2n 8u 0 2n
meas tran vlbefore find v(vl) at=0.25u
meas tran vhbefore find v(vh) at=0.25u
meas tran crosslo when v(senselo)=$&vlbefore fall=1
meas tran crosshi when v(sensehi)=$&vhbefore rise=1
meas tran outlo when v(lo)=v(mid) rise=1
meas tran outhi when v(hi)=v(mid) rise=1
let model_td_lo_ns = (outlo - crosslo) * 1e9
let model_td_hi_ns = (outhi - crosshi) * 1e9
print model_td_lo_ns model_td_hi_ns
.endc
.end
