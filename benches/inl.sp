* pitcap settled period over sensor capacitance
.include ../cells/pitcap.spice
.param vdd=1.2 csense=2p
.include sensor.inc

* release power-down at 1 us with 10 ns edges
vpd pddrive 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

.control
save v(out) v(vdd)
foreach c 2 3 5 8 12 16 20
  alterparam csense = $c{p}
  reset

  * run to the fourth rising edge with 30% to spare
  let stop = 1.3 * (25 + 3.3 * $c) * 1e-6
  tran 5n $&stop 0 5n

  * settled period between the third and fourth rising edges
  let half = v(vdd)[0] / 2
  let rise3 = -1
  let rise4 = -1
  meas tran rise3 when v(out)=$&half rise=3
  meas tran rise4 when v(out)=$&half rise=4
  if rise3 > 0 & rise4 > rise3
    let period = (rise4 - rise3) * 1e6
    echo "period_$c{p_us} = $&period"
  else
    echo "period_$c{p_us} = failed"
  end
end
.endc
.end
