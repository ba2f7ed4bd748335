* pitcap supply current in power-down
.include ../cells/pitcap.spice
.param vdd=1.2 csense=10p
.include sensor.inc

vpd pddrive 0 {vdd}

* let the taps and the sensor discharge before the average
.tran 20n 40u 0 20n
.save i(vsupply) v(sense)
.meas tran supply_avg avg i(vsupply) from=30u to=40u
.meas tran idd_na param='-supply_avg*1e9'
.meas tran sense_pd_mv find v(sense) at=40u
.end
