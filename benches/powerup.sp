* pitcap power-up from 0 V with PD held low
.include ../cells/pitcap.spice
.param vdd=1.2 csense=10p ramp=10u
.include sensor.inc

* hold PD low
vpd pddrive 0 0

* The fixture's supplies are DC sources, so the control block turns both into
* the ramp through these vectors.
.csparam supply_v={vdd}
.csparam ramp_s={ramp}

* Steps of 5 ns hold the period's time resolution near 0.1% at 10 pF, as in the wakeup bench.
* The settled periods start 40 us after the ramp, past the latest first edge and two periods.
.param tsettle={ramp + 40u}
.param tstop={ramp + 75u}
.tran 5n {tstop} 0 5n
.save v(out) v(vdd) v(xdut.low) v(xdut.pdi)

* time the release by the detector, from the end of the ramp
.meas tran low_fall when v(xdut.low)='vdd/2' fall=1
.meas tran low_fall_us param='(low_fall - ramp)*1e6'
.meas tran low_fall_vdd find v(vdd) when v(xdut.low)='vdd/2' fall=1
.meas tran low_after_max max v(xdut.low) from={tsettle} to={tstop}
.meas tran pdi_fall when v(xdut.pdi)='vdd/2' fall=1
.meas tran pdi_fall_us param='(pdi_fall - ramp)*1e6'

* measure the first edge and the second full period once the supply is final
* On a slow ramp the detector releases the macro before the ramp ends, and the periods
* that OUT gives while VDD still rises follow the moving taps, so edges count from the
* end of the ramp.
.meas tran rise_any when v(out)='vdd/2' rise=1
.meas tran edge_after_low_us param='(rise_any - low_fall)*1e6'
.meas tran rise1 when v(out)='vdd/2' rise=1 from={ramp}
.meas tran rise2 when v(out)='vdd/2' rise=2 from={ramp}
.meas tran rise3 when v(out)='vdd/2' rise=3 from={ramp}
.meas tran first_edge_us param='(rise1 - ramp)*1e6'
.meas tran second_period_us param='(rise3 - rise2)*1e6'

* measure the settled period, three periods late in the run
.meas tran settled_first when v(out)='vdd/2' rise=1 from={tsettle}
.meas tran settled_last when v(out)='vdd/2' rise=4 from={tsettle}
.meas tran settled_us param='(settled_last - settled_first)/3*1e6'
.meas tran second_period_pct param='abs(second_period_us - settled_us)/settled_us*100'

* ramp both supplies, then run
* The quit is needed because ngspice -b runs the .tran again after the control
* block, and the param measures of that second run fail.
.control
alter @vsupply[pwl] = [ 0 0 $&ramp_s $&supply_v ]
alter @vibsupply[pwl] = [ 0 0 $&ramp_s $&supply_v ]
run
quit
.endc
.end
