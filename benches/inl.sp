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

  * settle for 30 us and two periods, then run for two and a half more
  * The two rising edges after the settle come within two periods, and the
  * half period covers periods up to 25% over the estimate.
  let settle = (30 + 1.3 * $c) * 1e-6
  let stop = settle + 2.5 * (0.62 * $c + 0.8) * 1e-6
  tran 5n $&stop 0 5n

  * settled period between the first two rising edges after that
  let half = v(vdd)[0] / 2
  let settle = (30 + 1.3 * $c) * 1e-6
  let rise_first = -1
  let rise_next = -1
  meas tran rise_first when v(out)=$&half rise=1 from=$&settle
  meas tran rise_next when v(out)=$&half rise=2 from=$&settle
  if rise_first > 0 & rise_next > rise_first
    let period = (rise_next - rise_first) * 1e6
    echo "period_$c{p_us} = $&period"
  else
    echo "period_$c{p_us} = failed"
  end
end
.endc
.end
