* pitcap wake-up from power-down at 10 pF
.include ../cells/pitcap.spice
.param vdd=1.2 csense=10p
.include sensor.inc

* release power-down at 5 us with 10 ns edges
vpd pddrive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)

.tran 5n 100u 0 5n
.save v(out) v(pd) v(sense) v(xdut.x) v(xdut.vl) v(xdut.vh)

.meas tran release when v(pd)='vdd/2' fall=1
.meas tran rise1 when v(out)='vdd/2' rise=1
.meas tran rise2 when v(out)='vdd/2' rise=2
.meas tran rise3 when v(out)='vdd/2' rise=3
.meas tran first_edge_us param='(rise1 - release)*1e6'

* settled period, three periods after 60 us
.meas tran settled_first when v(out)='vdd/2' rise=1 from=60u
.meas tran settled_last when v(out)='vdd/2' rise=4 from=60u
.meas tran settled_us param='(settled_last - settled_first)/3*1e6'
.meas tran second_period_us param='(rise3 - rise2)*1e6'
.meas tran second_period_error_pct param='abs(second_period_us - settled_us)/settled_us*100'

* run, then keep the waveforms for the datasheet plot
* The quit is needed because ngspice -b runs the .tran again after the control
* block, and the param measures of that second run fail in insertnumber.
.control
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(pd) v(out) v(sense) v(xdut.x) v(xdut.vl) v(xdut.vh)
quit
.endc
.end
