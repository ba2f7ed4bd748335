* pitcap oscillator, settled period and power at 10 pF
.include ../cells/pitcap.spice
.param vdd=1.2 csense=10p
.include sensor.inc

* release power-down at 2 us with 10 ns edges
vpd pddrive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

.control
save v(out) v(sense) v(vdd) i(vsupply)
tran 5n 70u 0 5n

* settled period between the third and fourth rising edges
let supply = v(vdd)[0]
let half = supply / 2
meas tran rise3 when v(out)=$&half rise=3
meas tran rise4 when v(out)=$&half rise=4
meas tran fall3 when v(out)=$&half fall=3
let period_us = (rise4 - rise3) * 1e6
let duty_pct = (fall3 - rise3) / (rise4 - rise3) * 100

* output swing, sensor window and supply power over that period
meas tran out_max max v(out) from=$&rise3 to=$&rise4
meas tran out_min min v(out) from=$&rise3 to=$&rise4
meas tran sense_max max v(sense) from=$&rise3 to=$&rise4
meas tran sense_min min v(sense) from=$&rise3 to=$&rise4
meas tran supply_avg avg i(vsupply) from=$&rise3 to=$&rise4
let swing_pct = (out_max - out_min) / supply * 100
let window_pct = (sense_max - sense_min) / supply * 100
let power_uw = -supply_avg * supply * 1e6
print period_us duty_pct swing_pct window_pct power_uw
.endc
.end
