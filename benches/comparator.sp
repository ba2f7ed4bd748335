* comparator delay, bow, supply shift, offset, recovery and power-down release
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/comparator.spice
.include ../cells/control.spice
.include ../cells/steer.spice
.param vdd=1.2

* ramp at the loop's own slope, 0.15 VDD / RX / (C + Cp)
.param csense=10p rx=165k cfixed=1p
.param slope={0.15*vdd/rx/(csense+cfixed)}
.param tstart=0.3u
.param lostart=0.75 loend=0.25 histart=0.5 hiend=1.0
.param lotime={abs(loend-lostart)*vdd/slope} hitime={abs(hiend-histart)*vdd/slope}
.param pdon=0 pdlate=0 trelease=1u

* supplies, each comparator on its own source
vsupply vdd 0 {vdd}
vsupplylo vddlo 0 {vdd}
vsupplyhi vddhi 0 {vdd}
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vmid mid 0 {vdd/2}

* power-down drive through 1 kohm, 10 ns edges at trelease
vpd pddrive 0 pwl(0 {pdon*vdd} {trelease} {pdon*vdd} {trelease+10n} {pdlate*vdd})
vpdb pdbdrive 0 pwl(0 {(1-pdon)*vdd} {trelease} {(1-pdon)*vdd} {trelease+10n} {(1-pdlate)*vdd})
rpd pddrive pd 1k
rpdb pdbdrive pdb 1k

* bias and divider
xbias vdd 0 ib pd pdb ibc ibs vbn bias
xdivider vdd 0 pdb ytap vl vh divider

* conveyor bias output, sunk on the shared supply
vibc ibc 0 0

* sensor node for each comparator, ramp through the sensor's 1 kohm
vramplo ramplo 0 dc {lostart*vdd} ac 1 pwl(0 {lostart*vdd} {tstart} {lostart*vdd} {tstart+lotime} {loend*vdd})
rsensorlo ramplo senselo 1k
csenselo senselo 0 {cfixed}
vramphi ramphi 0 dc {histart*vdd} ac 1 pwl(0 {histart*vdd} {tstart} {histart*vdd} {tstart+hitime} {hiend*vdd})
rsensorhi ramphi sensehi 1k
csensehi sensehi 0 {cfixed}

* lower and upper comparators
xlower vddlo 0 vbn vl senselo lo pd pdb comparator
xupper vddhi 0 vbn sensehi vh hi pd pdb comparator

* OUT loads, wire estimate and a control block behind each comparator
* Each comparator drives the LO or HI input of its own control block,
* loaded by a steer block as in the loop, so that the set and reset delays to
* CHGB are timed on the comparators' own edges. PD holds both latches in the
* charge state until 50 ns. The lower one is then reset by a short HI pulse
* at 100 ns, so that LO can set it again when SENSE crosses VL.
clo lo 0 3f
chi hi 0 3f
.subckt latchrig VDD PD LO HI CHGB params: supply=1.2
XCTL VDD 0 PD PDB LO HI CHG CHGB CLAMP PDB OUT control
XSTEER VDD 0 ZP ZN SENSE VL CHG CHGB CLAMP CLAMP steer
VSENSE SENSE 0 {0.625*supply}
VVL VL 0 {0.5*supply}
IZP VDD ZP 1.1u
IZN ZN 0 1.1u
COUT OUT 0 1p
.ends
vlatchpd latchpd 0 pwl(0 {vdd} 50n {vdd} 60n 0)
vlatchreset resetsrc 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0)
xresetn resetmid resetsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xresetp resetmid resetsrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xresetn2 resetlo resetmid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xresetp2 resetlo resetmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xlatchlo vdd latchpd lo resetlo chgblo latchrig supply={vdd}
xlatchhi vdd latchpd 0 hi chgbhi latchrig supply={vdd}

.control
save v(senselo) v(sensehi) v(vl) v(vh) v(lo) v(hi) v(mid) v(chgblo) v(chgbhi) i(vsupplylo) i(vsupplyhi)

* results live in the const plot, created before the first analysis
setplot const
let vddcorner = 0
let failures = 0
let k = 0
let tdlo = vector(7)
let tdhi = vector(7)
let shiftlo = vector(2)
let shifthi = vector(2)
let latchlo = vector(2)
let latchhi = vector(2)
let cinlo = vector(8)
let cinhi = vector(8)
let idd_idle_ua = 0
let idd_high_ua = 0
let idd_upper_idle_ua = 0
let idd_upper_high_ua = 0
let td_lo_wake_ns = 0
let td_hi_wake_ns = 0
let wakelomin = 0
let wakehimax = 0
let vlnow = 0
let vhnow = 0
let offset_lo_mv = 0
let offset_hi_mv = 0
let idd_pd_na = 0
let lopd = 0
let release_lo_glitch_ns = 0
let release_hi_glitch_ns = 0
let release_lo_valid_ns = 0
op
let const.vddcorner = v(mid) * 2
setplot const

* delay over C at the corner supply
* Each crossing is timed against its tap's value before the ramp starts,
* because the preamplifier kicks the tap by up to 30 mV as the ramp passes
* and the loop sees that kick as delay.
compose cvalues values 2 3 5 8 12 16 20
while k < 7
  let cfarad = cvalues[k] * 1e-12
  alterparam csense = $&cfarad
  let slopenow = 0.15 * vddcorner / 165e3 / (cfarad + 1e-12)
  let tstop = 0.3e-6 + 0.25 * vddcorner / slopenow + 400e-9
  let tfrom = tstop - 100e-9
  reset
  tran 2n $&tstop 0 2n
  meas tran vlbefore find v(vl) at=0.25u
  meas tran vhbefore find v(vh) at=0.25u
  meas tran crosslo when v(senselo)=$&vlbefore fall=1
  meas tran crosshi when v(sensehi)=$&vhbefore rise=1
  meas tran outlo when v(lo)=v(mid) rise=1
  meas tran outhi when v(hi)=v(mid) rise=1
  meas tran ilo_idle avg i(vsupplylo) from=0.1u to=0.3u
  meas tran ilo_high avg i(vsupplylo) from=$&tfrom to=$&tstop
  meas tran ihi_idle avg i(vsupplyhi) from=0.1u to=0.3u
  meas tran ihi_high avg i(vsupplyhi) from=$&tfrom to=$&tstop
  let const.tdlo[const.k] = (outlo - crosslo) * 1e9
  let const.tdhi[const.k] = (outhi - crosshi) * 1e9
  if outlo < crosslo
    let const.failures = const.failures + 1
  end
  if outhi < crosshi
    let const.failures = const.failures + 1
  end
  if const.k = 0
    let const.idd_idle_ua = -ilo_idle * 1e6
    let const.idd_high_ua = -ilo_high * 1e6
    let const.idd_upper_idle_ua = -ihi_idle * 1e6
    let const.idd_upper_high_ua = -ihi_high * 1e6
  end
  setplot const
  let cnow = cvalues[k]
  let tdlonow = tdlo[k]
  let tdhinow = tdhi[k]
  echo "comparator: $&cnow pF done, lower $&tdlonow ns, upper $&tdhinow ns"
  let k = k + 1
end
let td_lo_2p_ns = tdlo[0]
let td_lo_3p_ns = tdlo[1]
let td_lo_5p_ns = tdlo[2]
let td_lo_8p_ns = tdlo[3]
let td_lo_12p_ns = tdlo[4]
let td_lo_16p_ns = tdlo[5]
let td_lo_20p_ns = tdlo[6]
let td_hi_2p_ns = tdhi[0]
let td_hi_3p_ns = tdhi[1]
let td_hi_5p_ns = tdhi[2]
let td_hi_8p_ns = tdhi[3]
let td_hi_12p_ns = tdhi[4]
let td_hi_16p_ns = tdhi[5]
let td_hi_20p_ns = tdhi[6]
print td_lo_2p_ns td_lo_3p_ns td_lo_5p_ns td_lo_8p_ns td_lo_12p_ns td_lo_16p_ns td_lo_20p_ns
print td_hi_2p_ns td_hi_3p_ns td_hi_5p_ns td_hi_8p_ns td_hi_12p_ns td_hi_16p_ns td_hi_20p_ns

* bow, largest distance from the 2 to 20 pF chord
let chordlo = tdlo[0] + (tdlo[6] - tdlo[0]) * (cvalues - 2) / 18
let chordhi = tdhi[0] + (tdhi[6] - tdhi[0]) * (cvalues - 2) / 18
let td_lo_bow_ns = vecmax(abs(tdlo - chordlo))
let td_hi_bow_ns = vecmax(abs(tdhi - chordhi))
print td_lo_bow_ns td_hi_bow_ns

* supply current of one comparator, idle (OUT low) and after its decision
let idd_ua = idd_idle_ua
if idd_high_ua > idd_ua
  let idd_ua = idd_high_ua
end
let idd_upper_ua = idd_upper_idle_ua
if idd_upper_high_ua > idd_upper_ua
  let idd_upper_ua = idd_upper_high_ua
end
print idd_ua idd_idle_ua idd_high_ua idd_upper_ua

* recovery from 0 V at wake-up, both sensor nodes on the 2 pF slope
* LO must stay high until VL is crossed, and HI low until VH is crossed.
alterparam csense = 2p
alterparam lostart = 0
alterparam loend = 1.0
alterparam histart = 0
alterparam hiend = 1.0
let slopenow = 0.15 * vddcorner / 165e3 / 3e-12
let tstop = 0.3e-6 + 0.75 * vddcorner / slopenow + 400e-9
reset
tran 2n $&tstop 0 2n
meas tran wakecrosslo when v(senselo)=v(vl) rise=1
meas tran wakecrosshi when v(sensehi)=v(vh) rise=1
meas tran wakeoutlo when v(lo)=v(mid) fall=1
meas tran wakeouthi when v(hi)=v(mid) rise=1
meas tran wakelomin min v(lo) from=50n to=$&wakecrosslo
meas tran wakehimax max v(hi) from=50n to=$&wakecrosshi
let const.td_lo_wake_ns = (wakeoutlo - wakecrosslo) * 1e9
let const.td_hi_wake_ns = (wakeouthi - wakecrosshi) * 1e9
let const.wakelomin = wakelomin
let const.wakehimax = wakehimax
setplot const
if wakelomin < vddcorner / 2
  let failures = failures + 1
end
if wakehimax > vddcorner / 2
  let failures = failures + 1
end
if td_lo_wake_ns < 0
  let failures = failures + 1
end
if td_hi_wake_ns < 0
  let failures = failures + 1
end
print td_lo_wake_ns td_hi_wake_ns
echo "comparator: wake-up ramp done"

* window offset from a DC sweep of each sensor node, 10 uV steps
* Offsets are sensor-node trip points against their own taps, so a
* positive window offset widens the window.
* Every DC point here needs gmin stepping, about 0.1 s each, so each trip
* point is found in 1 mV steps over 20 mV, then 0.1 mV steps, and read from
* a last sweep on the 10 uV grid of the whole 20 mV.
alterparam lostart = 0.5
alterparam histart = 0.75
reset
op
let const.vlnow = v(vl)
let const.vhnow = v(vh)
setplot const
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
let const.offset_lo_mv = (triplo - const.vlnow) * 1e3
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
let const.offset_hi_mv = (triphi - const.vhnow) * 1e3
setplot const
let offset_window_mv = offset_hi_mv - offset_lo_mv
print offset_lo_mv offset_hi_mv offset_window_mv
echo "comparator: offsets done"

* input capacitance on each sensor node over the window and its overshoot
* The sensor node's current at 100 kHz, less the 1 pF of the bench, gives
* the capacitance that the comparator puts on SENSE at each level.
let k = 0
while k < 8
  let level = 0.45 + 0.05 * k
  alterparam lostart = $&level
  alterparam histart = $&level
  reset
  ac lin 1 100k 100k
  let const.cinlo[const.k] = abs(imag(i(vramplo))) / (2 * pi * 1e5) * 1e15 - 1000
  let const.cinhi[const.k] = abs(imag(i(vramphi))) / (2 * pi * 1e5) * 1e15 - 1000
  setplot const
  let k = k + 1
end
let cin_lo_min_ff = vecmin(cinlo)
let cin_lo_span_ff = vecmax(cinlo) - vecmin(cinlo)
let cin_hi_min_ff = vecmin(cinhi)
let cin_hi_span_ff = vecmax(cinhi) - vecmin(cinhi)
let cin_sum_span_ff = vecmax(cinlo + cinhi) - vecmin(cinlo + cinhi)
print cin_lo_min_ff cin_lo_span_ff cin_hi_min_ff cin_hi_span_ff cin_sum_span_ff
echo "comparator: input capacitance done"

* delay shift at 10 pF between 1.1 V and 1.3 V, slope and taps scaled
alterparam csense = 10p
alterparam lostart = 0.75
alterparam loend = 0.25
alterparam histart = 0.5
alterparam hiend = 1.0
compose supplies values 1.1 1.3
let k = 0
while k < 2
  let vnow = supplies[k]
  alterparam vdd = $&vnow
  let slopenow = 0.15 * vnow / 165e3 / 11e-12
  let tstop = 0.3e-6 + 0.25 * vnow / slopenow + 400e-9
  reset
  tran 2n $&tstop 0 2n
  meas tran vlbefore find v(vl) at=0.25u
  meas tran vhbefore find v(vh) at=0.25u
  meas tran crosslo when v(senselo)=$&vlbefore fall=1
  meas tran crosshi when v(sensehi)=$&vhbefore rise=1
  meas tran outlo when v(lo)=v(mid) rise=1
  meas tran outhi when v(hi)=v(mid) rise=1
  let setlo = 0
  let resethi = 0
  meas tran setlo when v(chgblo)=v(mid) td=0.3u fall=1
  meas tran resethi when v(chgbhi)=v(mid) td=0.3u rise=1
  let const.shiftlo[const.k] = (outlo - crosslo) * 1e9
  let const.shifthi[const.k] = (outhi - crosshi) * 1e9
  let const.latchlo[const.k] = (setlo - outlo) * 1e9
  let const.latchhi[const.k] = (resethi - outhi) * 1e9
  if outlo < crosslo
    let const.failures = const.failures + 1
  end
  if outhi < crosshi
    let const.failures = const.failures + 1
  end
  if setlo < crosslo
    let const.failures = const.failures + 1
  end
  if resethi < crosshi
    let const.failures = const.failures + 1
  end
  setplot const
  echo "comparator: 10 pF at $&vnow V done"
  let k = k + 1
end
let td_lo_10p_1v1_ns = shiftlo[0]
let td_lo_10p_1v3_ns = shiftlo[1]
let td_hi_10p_1v1_ns = shifthi[0]
let td_hi_10p_1v3_ns = shifthi[1]
let td_lo_shift_ns = abs(shiftlo[1] - shiftlo[0])
let td_hi_shift_ns = abs(shifthi[1] - shifthi[0])
print td_lo_10p_1v1_ns td_lo_10p_1v3_ns td_hi_10p_1v1_ns td_hi_10p_1v3_ns
print td_lo_shift_ns td_hi_shift_ns

* comparator and latch delays against the 10 pF period
* Each delay counts twice in a period, because SENSE runs on past the tap for
* as long again on the way back. The period is that of the bench's ramp with
* the mean of the delays at both supplies. The shifts keep their signs, so
* delays that move apart partly cancel as they do in the loop. A latch delay
* is timed from LO or HI at mid-supply and can come out below zero, because
* the latch's low-threshold input gates switch before the comparator's edge
* reaches mid-supply.
let latch_lo_1v1_ns = latchlo[0]
let latch_lo_1v3_ns = latchlo[1]
let latch_hi_1v1_ns = latchhi[0]
let latch_hi_1v3_ns = latchhi[1]
let latch_shift_ns = (latchlo[0] - latchlo[1]) + (latchhi[0] - latchhi[1])
let delay_1v1_ns = shiftlo[0] + latchlo[0] + shifthi[0] + latchhi[0]
let delay_1v3_ns = shiftlo[1] + latchlo[1] + shifthi[1] + latchhi[1]
let period_10p_us = 10 / 3 * 165e3 * 11e-12 * 1e6 + (delay_1v1_ns + delay_1v3_ns) * 1e-3
let delay_supply_pct = abs(2 * (delay_1v1_ns - delay_1v3_ns)) / (period_10p_us * 1e3) * 100
print latch_lo_1v1_ns latch_lo_1v3_ns latch_hi_1v1_ns latch_hi_1v3_ns latch_shift_ns
print delay_1v1_ns delay_1v3_ns period_10p_us delay_supply_pct

* power-down release with both sensor nodes at 0 V
* The bias and the taps start from VSS, as in the oscillator. HI must stay
* low throughout. LO must rise once, when its decision is valid, so any
* time that it spends high before its last rising edge counts as a glitch.
alterparam vdd = $&vddcorner
alterparam pdon = 1
alterparam pdlate = 0
alterparam lostart = 0
alterparam loend = 0
alterparam histart = 0
alterparam hiend = 0
reset
tran 1n 4u 0 1n
let loabove = v(lo) gt v(mid)
let hiabove = v(hi) gt v(mid)
meas tran lovalid when v(lo)=v(mid) rise=last
* stop 2 ns short of the final edge, which the integral would otherwise
* count as a sliver of one time step
let loto = lovalid - 2e-9
meas tran loglitch integ loabove from=1u to=$&loto
meas tran higlitch integ hiabove from=1u to=4u
meas tran loend find v(lo) at=4u
let const.release_lo_glitch_ns = loglitch * 1e9
let const.release_hi_glitch_ns = higlitch * 1e9
let const.release_lo_valid_ns = (lovalid - 1.01e-6) * 1e9
let const.lopd = loend
setplot const
if lopd < vddcorner / 2
  let failures = failures + 1
end
print release_lo_glitch_ns release_hi_glitch_ns release_lo_valid_ns
echo "comparator: power-down release done"

* power-down current of one comparator at the corner supply
alterparam pdlate = 1
alterparam lostart = 0.75
alterparam loend = 0.25
alterparam histart = 0.5
alterparam hiend = 1.0
reset
tran 10n 2u 0 10n
meas tran ipd avg i(vsupplylo) from=1.5u to=2u
meas tran lopd max v(lo) from=1.5u to=2u
let const.idd_pd_na = -ipd * 1e9
let const.lopd = lopd
setplot const
if lopd > 0.1
  let failures = failures + 1
end
print idd_pd_na
print failures
.endc
.end
