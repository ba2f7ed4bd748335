* conveyor output currents under switching, for the period model
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/ccii.spice
.include ../cells/rx.spice
.include ../cells/steer.spice
.include ../cells/ccii_wells.spice
.param vdd=1.2
.param rampup=3u rampdown=3u bottom=0.6 top=0.9
.param cycle={rampup+rampdown}

* supply, bias current and power-down held off
vsupply vdd 0 {vdd}
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias, taps, conveyor and RX as at the top level
xbias vdd 0 ib pd pdb ibc ibs vbn bias
xdivider vdd 0 pdb y vl vh divider
xccii vdd 0 ibc ibs y x x zp zn pd pdb chg vbn ccii
xrx x 0 rx
xwells vdd 0 y x ccii_wells

* switches driven as the latch drives them, 1 ns edges at each turn of the ramp
vchg chg 0 pulse({vdd} 0 {rampup} 1n 1n {rampdown-1n} {cycle})
vchgb chgb 0 pulse(0 {vdd} {rampup} 1n 1n {rampdown-1n} {cycle})
vclamp clamp 0 0
xsteer vdd 0 zp zn sense vl chg chgb clamp clamp steer

* SENSE driven along the loop's own ramp through the sensor's 1 kohm
rsense sense held 1k
vsense held 0 pulse({bottom} {top} 0 {rampup} {rampdown} 0 {cycle})

* eight cycles, so that the conveyor's slow recovery repeats, and the last one measured
.tran 2n {8*cycle} 0 2n
.meas tran model_charge_up_c integ i(vsense) from={7*cycle} to={7*cycle+rampup}
.meas tran model_charge_down_c integ i(vsense) from={7*cycle+rampup} to={8*cycle}
.end
