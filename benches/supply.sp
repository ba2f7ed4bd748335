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

  * settled period between the third and fourth rising edges
  let half = (1 + $tenth / 10) / 2
  let rise3 = -1
  let rise4 = -1
  meas tran rise3 when v(out)=$&half rise=3
  meas tran rise4 when v(out)=$&half rise=4
  if rise3 > 0 & rise4 > rise3
    let period = (rise4 - rise3) * 1e6
    echo "period_1v$tenth{_us} = $&period"
  else
    echo "period_1v$tenth{_us} = failed"
  end
end
.endc
.end
