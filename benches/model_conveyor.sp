* conveyor, taps and output currents for the period model
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/ccii.spice
.include ../cells/rx.spice
.include ../cells/steer.spice
.include ../cells/ccii_wells.spice
.param vdd=1.2 charging=1

* supply, bias current and power-down held off
vsupply vdd 0 dc {vdd} ac 1
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias, taps, conveyor and RX as at the top level
xbias vdd 0 ib pd pdb ibc ibs vbn bias
xdivider vdd 0 pdb y vl vh divider
xccii vdd 0 ibc ibs y x x zp zn pd pdb chg vbn ccii
vrx x xr 0
xrx xr 0 rx
xwells vdd 0 y x ccii_wells

* switches and the conveyor's chopper held in one state, SENSE held by a source
vchg chg 0 {charging*vdd}
vchgb chgb 0 {(1-charging)*vdd}
vclamp clamp 0 0
xsteer vdd 0 zp zn sense vl chg chgb clamp clamp steer
rsense sense held 1k noisy=0
vsense held 0 {0.625*vdd}

.control
op
let model_y_v = v(y)
let model_vl_v = v(vl)
let model_vh_v = v(vh)
let offset_high = (v(x) - v(y)) * 1e3
let model_rx_ohm = v(x) / i(vrx)
let model_ix_ua = i(vrx) * 1e6
print model_y_v model_vl_v model_vh_v model_rx_ohm model_ix_ua

* current into SENSE while charging, at the two taps
setplot const
let from = op1.v(vl)
let to = op1.v(vh)
let step = (to - from) / 10
dc vsense $&from $&to $&step
let model_zp_vl_ua = i(vsense)[0] * 1e6
let model_zp_vh_ua = i(vsense)[10] * 1e6
print model_zp_vl_ua model_zp_vh_ua

* output noise of the charging current across the noiseless 1 kohm
noise v(sense) vsupply dec 20 10 100meg
setplot noise1
wrdata noise_zp.txt onoise_spectrum

* current out of SENSE while discharging
alterparam charging = 0
reset

* offset in the other chop state, and the mean that a period sees
op
let model_x_offset_mv = ((v(x) - v(y)) * 1e3 + op1.offset_high) / 2
print model_x_offset_mv
dc vsense $&from $&to $&step
let model_zn_vl_ua = -i(vsense)[0] * 1e6
let model_zn_vh_ua = -i(vsense)[10] * 1e6
print model_zn_vl_ua model_zn_vh_ua

* output noise of the discharging current
noise v(sense) vsupply dec 20 10 100meg
setplot noise3
wrdata noise_zn.txt onoise_spectrum
.endc
.end
