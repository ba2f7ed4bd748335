* pitcap period at 10 pF over the supply range
.include ../cells/pitcap.spice
.param vdd=1.2 csense=10p
.include sensor.inc

* release power-down at 2 us with 10 ns edges
vpd pddrive 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

.control
save v(out)
foreach tenth 1 2 3
  let supply = 1 + $tenth / 10
  alterparam vdd = $&supply
  reset
  tran 5n 70u 0 5n

  * settled period, three periods from the first rising edge after 35 us
  let half = (1 + $tenth / 10) / 2
  let rise_first = -1
  let rise_last = -1
  meas tran rise_first when v(out)=$&half rise=1 from=35u
  meas tran rise_last when v(out)=$&half rise=4 from=35u
  if rise_first > 0 & rise_last > rise_first
    let period = (rise_last - rise_first) / 3 * 1e6
    echo "period_1v$tenth{_us} = $&period"
  else
    echo "period_1v$tenth{_us} = failed"
  end
end
.endc
.end
