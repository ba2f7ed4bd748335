* ccii conveyor: operating point, Z to X ratios over supply, body currents, wake-up
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/ccii.spice
.include ../cells/rx.spice
.include ../cells/ccii_wells.spice
.param vdd=1.2

* supplies, conveyor current through its own source
vsupply vdd 0 {vdd}
vconveyor vdd vddc 0
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg

* power-down drive, 10 ns edges through 1 kohm, released at 2 us
vpd pddrive 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vpdb pdbdrive 0 dc {vdd} pwl(0 0 2u 0 2.01u {vdd})
rpd pddrive pd 1k
rpdb pdbdrive pdb 1k

* bias and divider
xbias vdd 0 ib pd pdb ibc ibs vbn bias
xdivider vdd 0 pdb ytap vl vh divider

* conveyor and its well junctions, RX on X, XF tied to X through a probe
vy ytap y 0
xdut vddc 0 ibc ibs y x xf zp zn pd pdb chop vbn ccii
vxf x xf 0
vrx x xr 0
xrx xr 0 rx
xwells vddc 0 y xf ccii_wells

* chopper held in one state, then the other
vchop chop 0 dc {vdd}

* Z outputs held at 0.625 VDD
vzp zp zpdrive 0
ezp zpdrive 0 vdd 0 0.625
vzn zn zndrive 0
ezn zndrive 0 vdd 0 0.625

.control
save v(x) v(y) v(ibs) v(vddc) v(xdut.d1) v(xdut.d2) v(xdut.s3) v(xdut.s4) i(vrx) i(vzp) i(vzn) i(vconveyor) i(vy) i(vxf)

* operating point at the corner supply, chop high
op
let x_offset_high_mv = (v(x) - v(y)) * 1e3
let i_x_ua = i(vrx) * 1e6
let idd_ua = i(vconveyor) * 1e6
let ibody_y_na = i(vy) * 1e9
print i_x_ua idd_ua ibody_y_na

* junction currents of the bulk-driven wells, and the forward bias of the crossed-body loads
* Each load's body junction is forward-biased by its source (after its degeneration) minus the
* other drain. Only nets are probed, so the figures hold on the schematic and on the extraction.
let ibody_xf_na = i(vxf) * 1e9
let load_forward_mv = (v(xdut.s3) - v(xdut.d2)) * 1e3
let load_forward_other = (v(xdut.s4) - v(xdut.d1)) * 1e3
if load_forward_other > load_forward_mv
  let load_forward_mv = load_forward_other
end
print load_forward_mv
print ibody_y_na ibody_xf_na

* Z to X ratios and offset at 1.1 V and 1.3 V, chop high
dc vsupply 1.1 1.3 0.2
let ratio_zp = i(vzp) / i(vrx)
let ratio_zn = -i(vzn) / i(vrx)
let offset = (v(x) - v(y)) * 1e3
let offset_share = (v(x) - v(y)) / v(y)

* the same in the other chop state
alter vchop dc=0
op
let x_offset_low_mv = (v(x) - v(y)) * 1e3
dc vsupply 1.1 1.3 0.2
let ratio_zp = (i(vzp) / i(vrx) + dc1.ratio_zp) / 2
let ratio_zn = (-i(vzn) / i(vrx) + dc1.ratio_zn) / 2
let offset = ((v(x) - v(y)) * 1e3 + dc1.offset) / 2
let offset_share = ((v(x) - v(y)) / v(y) + dc1.offset_share) / 2

* offset in each chop state and their mean, which the loop sees over a period
let x_offset_high_mv = op1.x_offset_high_mv
let x_offset_low_mv = op2.x_offset_low_mv
let x_offset_mv = (x_offset_high_mv + x_offset_low_mv) / 2
print x_offset_high_mv x_offset_low_mv x_offset_mv

* ratios and offset over supply, means of both chop states
* A mean offset d over Y moves the current, and the period, by -d/Y.
let ratio_zp_1v1 = ratio_zp[0]
let ratio_zp_1v3 = ratio_zp[1]
let ratio_zn_1v1 = ratio_zn[0]
let ratio_zn_1v3 = ratio_zn[1]
let ratio_zp_shift_pct = (ratio_zp_1v3 - ratio_zp_1v1) / ratio_zp_1v1 * 100
let ratio_zn_shift_pct = (ratio_zn_1v3 - ratio_zn_1v1) / ratio_zn_1v1 * 100
let x_offset_shift_mv = offset[1] - offset[0]
let offset_period_shift_pct = (offset_share[0] - offset_share[1]) * 100
print ratio_zp_1v1 ratio_zp_1v3 ratio_zn_1v1 ratio_zn_1v3 ratio_zp_shift_pct ratio_zn_shift_pct x_offset_shift_mv offset_period_shift_pct

* power-down current, then wake-up after release at 2 us, chop low
tran 10n 40u 0 10n
meas tran idd_pd avg i(vconveyor) from=1.5u to=1.95u
meas tran x_final avg v(x) from=38u to=40u
let powerdown_na = idd_pd * 1e9

* settle time, the last sample outside a 1% band around the final value
* A vector expression is used because a meas that finds no crossing stops the run.
let x_outside = abs(v(x) - x_final) gt 0.01 * x_final
let startup_us = (vecmax(time * x_outside) - 2u) * 1e6

* overshoot, the largest X after release against its final value
let x_released = time gt 2.01u
let x_peak_pct = vecmax(v(x) * x_released) / x_final * 100

* end of the start-up aid, when IBS falls through half the supply
let ibs_high = v(ibs) gt (v(vddc)[0] / 2)
let aid_end_us = (vecmax(time * ibs_high * x_released) - 2u) * 1e6

print powerdown_na startup_us x_peak_pct aid_end_us
.endc
.end
