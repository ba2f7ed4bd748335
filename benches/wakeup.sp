* pitcap wake-up after power-down of any width
.include ../cells/pitcap.spice
.param vdd=1.2 csense=10p
.include sensor.inc

* place the power-down pulses
* Each segment leaves room for the first edge and two full periods at the slow corner, so every
* pulse is entered while the loop runs. Pulses of 100 ns, 4 us and 60 us follow the first release.
* The last pulse is 2 ns wide with 1 ns edges, shorter than any that the PD stretch counts.
.param tseg={19u + 1.8e6*csense}
.param t1=5u
.param t2={t1 + tseg}
.param t3={t2 + 100n + tseg}
.param t4={t3 + 4u + tseg}
.param t5={t4 + 60u + tseg}
.param t6={t5 + 3u + 3.2e6*csense}
.param tstop={t6 + 2u + 5.5e6*csense}
vpd pddrive 0 pwl(0 {vdd} {t1} {vdd} {t1+10n} 0
+ {t2} 0 {t2+10n} {vdd} {t2+100n} {vdd} {t2+110n} 0
+ {t3} 0 {t3+10n} {vdd} {t3+4u} {vdd} {t3+4u+10n} 0
+ {t4} 0 {t4+10n} {vdd} {t4+60u} {vdd} {t4+60u+10n} 0
+ {t6} 0 {t6+1n} {vdd} {t6+3n} {vdd} {t6+4n} 0)

* Steps of 2 ns hold the period's time resolution near 0.1% at 2 pF, and 5 ns at 10 pF.
.param tmax={csense < 5p ? 2n : 5n}
.tran 2n {tstop} 0 {tmax}
.save v(out) v(pd) v(sense) v(xdut.pdi) v(xdut.ready) v(xdut.x) v(xdut.vl) v(xdut.vh)

* release times, at the midpoint of each falling PD edge
.meas tran release when v(pd)='vdd/2' fall=1
.meas tran release_100n when v(pd)='vdd/2' fall=2
.meas tran release_4u when v(pd)='vdd/2' fall=3
.meas tran release_60u when v(pd)='vdd/2' fall=4

* settled period and high time, three periods before the short pulse
* The sixth pulse after the 60 us power-down is well past its wake-up.
.meas tran settled_rise when v(out)='vdd/2' rise=6 from={t4+60u+10n}
.meas tran settled_fall when v(out)='vdd/2' fall=6 from={t4+60u+10n}
.meas tran settled_high_us param='(settled_fall - settled_rise)*1e6'
.meas tran settled_first when v(out)='vdd/2' rise=1 from={t5}
.meas tran settled_last when v(out)='vdd/2' rise=4 from={t5}
.meas tran settled_us param='(settled_last - settled_first)/3*1e6'

* first release, from power-down held since the start
.meas tran rise1 when v(out)='vdd/2' rise=1 from={t1}
.meas tran rise2 when v(out)='vdd/2' rise=2 from={t1}
.meas tran rise3 when v(out)='vdd/2' rise=3 from={t1}
.meas tran first_edge_us param='(rise1 - release)*1e6'
.meas tran second_period_us param='(rise3 - rise2)*1e6'
.meas tran second_period_error_pct param='abs(second_period_us - settled_us)/settled_us*100'
.meas tran fall1 when v(out)='vdd/2' fall=1 from={t1}
.meas tran fall2 when v(out)='vdd/2' fall=2 from={t1}
.meas tran narrowest_us param='min(fall1 - rise1, fall2 - rise2)*1e6'

* 100 ns power-down while running
.meas tran sense_at_100n find v(sense) at={t2}
.meas tran rise1_100n when v(out)='vdd/2' rise=1 from={t2+110n}
.meas tran rise2_100n when v(out)='vdd/2' rise=2 from={t2+110n}
.meas tran rise3_100n when v(out)='vdd/2' rise=3 from={t2+110n}
.meas tran first_edge_100n_us param='(rise1_100n - release_100n)*1e6'
.meas tran second_period_100n_pct param='abs((rise3_100n - rise2_100n)*1e6 - settled_us)/settled_us*100'
.meas tran fall1_100n when v(out)='vdd/2' fall=1 from={t2+110n}
.meas tran fall2_100n when v(out)='vdd/2' fall=2 from={t2+110n}
.meas tran narrowest_100n_us param='min(fall1_100n - rise1_100n, fall2_100n - rise2_100n)*1e6'

* 4 us power-down while running
.meas tran sense_at_4u find v(sense) at={t3}
.meas tran rise1_4u when v(out)='vdd/2' rise=1 from={t3+4u+10n}
.meas tran rise2_4u when v(out)='vdd/2' rise=2 from={t3+4u+10n}
.meas tran rise3_4u when v(out)='vdd/2' rise=3 from={t3+4u+10n}
.meas tran first_edge_4u_us param='(rise1_4u - release_4u)*1e6'
.meas tran second_period_4u_pct param='abs((rise3_4u - rise2_4u)*1e6 - settled_us)/settled_us*100'
.meas tran fall1_4u when v(out)='vdd/2' fall=1 from={t3+4u+10n}
.meas tran fall2_4u when v(out)='vdd/2' fall=2 from={t3+4u+10n}
.meas tran narrowest_4u_us param='min(fall1_4u - rise1_4u, fall2_4u - rise2_4u)*1e6'

* 60 us power-down while running
.meas tran sense_at_60u find v(sense) at={t4}
.meas tran rise1_60u when v(out)='vdd/2' rise=1 from={t4+60u+10n}
.meas tran rise2_60u when v(out)='vdd/2' rise=2 from={t4+60u+10n}
.meas tran rise3_60u when v(out)='vdd/2' rise=3 from={t4+60u+10n}
.meas tran first_edge_60u_us param='(rise1_60u - release_60u)*1e6'
.meas tran second_period_60u_pct param='abs((rise3_60u - rise2_60u)*1e6 - settled_us)/settled_us*100'
.meas tran fall1_60u when v(out)='vdd/2' fall=1 from={t4+60u+10n}
.meas tran fall2_60u when v(out)='vdd/2' fall=2 from={t4+60u+10n}
.meas tran narrowest_60u_us param='min(fall1_60u - rise1_60u, fall2_60u - rise2_60u)*1e6'

* 2 ns power-down pulse while running, periods 3 to 9 after t5 span it at every corner
.meas tran short_r3 when v(out)='vdd/2' rise=3 from={t5}
.meas tran short_r4 when v(out)='vdd/2' rise=4 from={t5}
.meas tran short_r5 when v(out)='vdd/2' rise=5 from={t5}
.meas tran short_r6 when v(out)='vdd/2' rise=6 from={t5}
.meas tran short_r7 when v(out)='vdd/2' rise=7 from={t5}
.meas tran short_r8 when v(out)='vdd/2' rise=8 from={t5}
.meas tran short_r9 when v(out)='vdd/2' rise=9 from={t5}
.meas tran short_r10 when v(out)='vdd/2' rise=10 from={t5}
.meas tran short_shortest_us param='min(min(min(short_r4 - short_r3, short_r5 - short_r4), min(short_r6 - short_r5, short_r7 - short_r6)), min(min(short_r8 - short_r7, short_r9 - short_r8), short_r10 - short_r9))*1e6'
.meas tran short_longest_us param='max(max(max(short_r4 - short_r3, short_r5 - short_r4), max(short_r6 - short_r5, short_r7 - short_r6)), max(max(short_r8 - short_r7, short_r9 - short_r8), short_r10 - short_r9))*1e6'
.meas tran short_pulse_period_pct param='max(settled_us - short_shortest_us, short_longest_us - settled_us)/settled_us*100'

* worst over the first release and the three pulses
.meas tran first_edge_any_us param='max(max(first_edge_us, first_edge_100n_us), max(first_edge_4u_us, first_edge_60u_us))'
.meas tran second_period_any_pct param='max(max(second_period_error_pct, second_period_100n_pct), max(second_period_4u_pct, second_period_60u_pct))'
.meas tran narrowest_pulse_pct param='min(min(narrowest_us, narrowest_100n_us), min(narrowest_4u_us, narrowest_60u_us))/settled_high_us*100'

* run, then keep the first release's waveforms for the datasheet plot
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
