* pitcap oscillator, settled period and power at 10 pF
.include ../cells/pitcap.spice
.param vdd=1.2 csense=10p
.include sensor.inc

* release power-down at 2 us with 10 ns edges
vpd pddrive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

.control
save v(out) v(sense) v(vdd) i(vsupply)
tran 5n 70u 0 5n

* settled period, three periods from the first rising edge after 35 us
let supply = v(vdd)[0]
let half = supply / 2
meas tran rise_first when v(out)=$&half rise=1 from=35u
meas tran rise_next when v(out)=$&half rise=2 from=35u
meas tran rise_last when v(out)=$&half rise=4 from=35u
meas tran fall_first when v(out)=$&half fall=1 from=$&rise_first
let period_us = (rise_last - rise_first) / 3 * 1e6
let duty_pct = (fall_first - rise_first) / (rise_next - rise_first) * 100

* output swing, sensor window and supply power over those periods
meas tran out_max max v(out) from=$&rise_first to=$&rise_last
meas tran out_min min v(out) from=$&rise_first to=$&rise_last
meas tran sense_max max v(sense) from=$&rise_first to=$&rise_last
meas tran sense_min min v(sense) from=$&rise_first to=$&rise_last
meas tran supply_avg avg i(vsupply) from=$&rise_first to=$&rise_last
let swing_pct = (out_max - out_min) / supply * 100
let window_pct = (sense_max - sense_min) / supply * 100
let power_uw = -supply_avg * supply * 1e6
print period_us duty_pct swing_pct window_pct power_uw
.endc
.end
