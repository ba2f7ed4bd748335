* pitcap period jitter at 10 pF split by noise source
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/ccii.spice
.include ../cells/ccii_wells.spice
.include ../cells/rx.spice
.include ../cells/comparator.spice
.param vdd=1.2

vsupply vdd 0 dc {vdd} ac 1
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vpd pd 0 0
vpdb pdb 0 {vdd}

xbias vdd 0 ib pd pdb ibc ibs vbn bias
xdivider vdd 0 pdb y vl vh divider
xccii vdd 0 ibc ibs y x x zp zn pd pdb vdd vbn ccii
xrx x 0 rx

* conveyor well junctions, which Magic does not extract
xwells vdd 0 y x ccii_wells

* hold both outputs mid-window through noiseless loads
rzp zp zpbias 10k noisy=0
rzn zn znbias 10k noisy=0
vzp zpbias 0 {0.625*vdd}
vzn znbias 0 {0.625*vdd}

* both comparators on the real taps, each sensor input on its own source through 1 kohm
* The tap wire loads of the top level stay, because they set the tap noise bandwidth.
xwvl vl 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xwvh vh 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
vsenselo senselodrive 0 dc {0.5*vdd} ac 1
rsenselo senselodrive senselo 1k
vsensehi sensehidrive 0 dc {0.75*vdd} ac 1
rsensehi sensehidrive sensehi 1k
xcomplo vdd 0 vbn vl senselo lo pd pdb comparator
xcomphi vdd 0 vbn sensehi vh hi pd pdb comparator
clo lo 0 3f
chi hi 0 3f

* device currents in the operating point, for the shot-noise references
.option savecurrents

.control
setplot const
let mid = 0
let triplo = 0
let triphi = 0
let low = 0
let high = 0
let trial = 0
let above = 0
let highside = 0
let k = 0

* ramp currents, window and supply
op
let const.mid = v(vdd) / 2
let const.triplo = v(vl)
let const.triphi = v(vh)
let sources_current_ua = i(vzp) * 1e6
let sources_discharge_ua = i(vzn) * -1e6
let sources_supply_v = v(vdd)
let sources_window_v = v(vh) - v(vl)
echo "sources_current_ua = $&sources_current_ua"
echo "sources_discharge_ua = $&sources_discharge_ua"
echo "sources_supply_v = $&sources_supply_v"
echo "sources_window_v = $&sources_window_v"
echo "sources_load_ohm = 10000"
echo "sources_sense_pf = 10"
setplot const

* bisect the lower comparator's trip within 30 mV of its tap
* Every dc point of this netlist falls back to gmin stepping (about 0.15 s each), so 26
* operating points bisect to about 1 nV instead of a sweep.
let low = triplo - 0.03
let high = triplo + 0.03
alter vsenselo dc = $&high
op
let const.highside = v(xcomplo.d) gt const.mid
setplot const
let k = 0
while k < 26
  let trial = (low + high) / 2
  alter vsenselo dc = $&trial
  op
  let const.above = v(xcomplo.d) gt const.mid
  setplot const
  if above = highside
    let high = trial
  else
    let low = trial
  end
  let k = k + 1
end
let triplo = (low + high) / 2
alter vsenselo dc = $&triplo

* bisect the upper comparator's trip the same way
let low = triphi - 0.03
let high = triphi + 0.03
alter vsensehi dc = $&high
op
let const.highside = v(xcomphi.d) gt const.mid
setplot const
let k = 0
while k < 26
  let trial = (low + high) / 2
  alter vsensehi dc = $&trial
  op
  let const.above = v(xcomphi.d) gt const.mid
  setplot const
  if above = highside
    let high = trial
  else
    let low = trial
  end
  let k = k + 1
end
let triphi = (low + high) / 2
alter vsensehi dc = $&triphi

* operating point at both trips, with every device current
op
let sources_trip_lo_v = const.triplo
let sources_trip_hi_v = const.triphi
let sources_decision_lo_v = v(xcomplo.d)
let sources_decision_hi_v = v(xcomphi.d)
echo "sources_trip_lo_v = $&sources_trip_lo_v"
echo "sources_trip_hi_v = $&sources_trip_hi_v"
echo "sources_decision_lo_v = $&sources_decision_lo_v"
echo "sources_decision_hi_v = $&sources_decision_hi_v"
write op.raw

* per-generator noise of each ramp current alone and of their sum
* Z- sinks its current, so v(zp,zn) holds both ramp currents as magnitudes.
noise v(zp) vsupply dec 20 1 100meg 1
setplot previous
write noise_zp.raw
noise v(zn) vsupply dec 20 1 100meg 1
setplot previous
write noise_zn.raw
noise v(zp,zn) vsupply dec 20 1 100meg 1
setplot previous
write noise_sum.raw

* per-generator noise at each comparator's decision node, with its gain from the sensor input
noise v(xcomplo.d) vsenselo dec 20 1 100meg 1
setplot previous
write noise_lo.raw
noise v(xcomphi.d) vsensehi dec 20 1 100meg 1
setplot previous
write noise_hi.raw
.endc
.end
