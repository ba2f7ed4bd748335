pitcap supply detector trips, supply swept up and down

.include ../cells/supply_detector.spice

* sweep the supply 0 to 1.3 V and back over 2 ms each way, PD low, then hold PD high at the
* corner's supply
* At 0.65 mV/us the detector's own lag of about 1 us moves a trip by under 1 mV. The trips do
* not depend on the final supply, so the sweep runs to 1.3 V at every corner.
.param vdd=1.2
vsupply vdd 0 pwl(0 0 2m 1.3 4m 0 4.001m {vdd} 4.1m {vdd})
vpd pd 0 pwl(0 0 4.001m 0 4.002m {vdd})
* read the detector's own current, apart from the halving divider below
vmeter vdd vdddet 0
xdetector vdddet 0 pd low supply_detector

* halve the supply for the trip measures
rhalftop vdd half 1g
rhalfbottom half 0 1g

.tran 1u 4.1m 0 1u
.save v(vdd) v(low) v(half) i(vmeter)

* trips where LOW crosses half the supply
.meas tran rising_trip_v find v(vdd) when v(low)=v(half) fall=1
.meas tran falling_trip_v find v(vdd) when v(low)=v(half) rise=1 from=2m
.meas tran hysteresis_mv param='(rising_trip_v - falling_trip_v)*1e3'
.meas tran low_at_300mv find v(low) when v(vdd)=0.3 rise=1

* supply current running at 1.2 and 1.3 V, and in power-down at the corner's supply
.meas tran supply_1v2 avg i(vmeter) from=1.8415m to=1.8507m
.meas tran current_1v2_na param='supply_1v2*1e9'
.meas tran supply_1v3 avg i(vmeter) from=1.995m to=2m
.meas tran current_1v3_na param='supply_1v3*1e9'
.meas tran supply_pd avg i(vmeter) from=4.05m to=4.1m
.meas tran powerdown_na param='supply_pd*1e9'

.control
run
quit
.endc
.end
