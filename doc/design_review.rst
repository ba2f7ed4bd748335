Design review
=============

The plan of pitcap was reviewed before any circuit was drawn, by reviewers who had
no part in it and who worked concrete cases by hand. A second reading of the plan
added case 8. Cases 9 and 10 come from a review of a later change, the
comparator's resistor-loaded preamplifier, by a reviewer with no part in it, who
ran short simulations. Cases W1 to W5 come from runs of the landed first phase
outside the sign-off, with the schematic conveyor (S) and its extraction (E).
Cases V1 to V4 come from a review of the start-up aid and wake timer by a reviewer
with no part in them, who ran short simulations. Cases R1 to R5 come from a review
of the second-phase plan by a reviewer with no
part in it, who worked them by hand. Cases T1 to T4 and U1 to U3 come from runs of the landed
wake-up outside the sign-off and a reading by a reviewer with no part in it, and
cases H1 to H3 from a netlist read by one more such reviewer. Cases K1 to K4 come from a review of
the RC wake timer, the SENSE hold, the PD filter and the output gate by a
reviewer with no part in them, who ran short simulations. Cases S1 and S2 come from runs of the
chopped conveyor outside the sign-off, and cases C1 to C7 from a review of it by a
reviewer with no part in it, who ran short simulations. Case B1 comes from a run of the
macro with its bias arriving late. This table keeps each failing case, what was done about it,
and the bench or run that now covers it. Figures are from the schematic, from
``signoff run`` on both configurations at commit e5155c7, unless a row says
otherwise. A case that no run covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.1 V, 0 C and 10 pF, RX at its high corner and four slow comparator
       delays put the period at 7.7 us, over the 7.5 us limit. RX had been sized
       without the delays and the fixed capacitance on SENSE.
     - serious
     - RX is sized for the whole period at typical, delays and Cp included, and
       each comparator is held to 120 ns at the slow corner.
     - period row at every corner (osc bench): 6.83 us at slow; comparator
       delay at most 92 ns at slow (comparator bench)
   * - 2
     - A comparator whose delay follows a square-root law in C bows 4 td by 78 to
       95 ns from the 2-to-20 pF chord, for INL of 1.05 to 1.2%.
     - serious
     - Each comparator's delay must lie within 12 ns of its own chord at the
       in-loop slopes, which an overdrive-limited decision gives.
     - inl row at every corner: 0.33 to 0.39% of span; comparator bows 1.6 to
       3.0 ns (comparator bench)
   * - 3
     - Between 1.1 and 1.3 V at 10 pF the ramp slope moves by 18%, so the delays
       move the period by 44 to 58 ns. Opposite 2 mV comparator offsets and the
       bulk junctions loading Y add 13 ns and 4.5 ns, for a 1.5 to 1.7% shift.
     - serious
     - Delay shift at most 5 ns for each comparator, window offset at most 1 mV,
       dummies tied to their body net and the Y load budgeted.
     - supply row at every corner: 0.42 to 0.85%; comparator delay shifts 1.5 to
       4.0 ns and window offset under 0.05 mV (comparator bench); body currents
       printed by the ccii bench
   * - 4
     - The body of M2 met X inside the conveyor, and the sign-off supplies its own
       cells, so no bench could break the loop to measure the phase margin.
     - serious
     - The conveyor brings its feedback input out as XF, tied to X at the top
       level only. The loop bench injects between X and XF.
     - phase_margin row in both configurations (loop bench): 55.9 deg at
       slow, on the schematic
   * - 5
     - At mid-ramp the Z+ replica and the Z- mirror see drain voltages far from
       their diode sides. With 0.5 um devices I(Z)/I(X) moves by about 1% (68 ns)
       over 1.1 to 1.3 V.
     - serious
     - Drains of each mirror pair matched near 0.625 VDD, or lengths long enough
       to hold I(Z)/I(X) within 0.15% over the supply range.
     - supply row; I(ZP)/I(X) and I(ZN)/I(X) move by 0.02 to 0.10% (ccii
       bench)
   * - 6
     - One ramp moves 3 pC at 10 pF, so the shot noise of one device alone gives
       163 ppm of period jitter, and other sources raise it further. The 100 ppm
       stretch row would need a 0.8 V window.
     - minor
     - None within this architecture. The stretch row stays printed as unmet,
       with its estimate.
     - jitter bench, an estimate from .noise of the output currents alone:
       1064 to 1093 ppm
   * - 7
     - A transient without a maximum step takes the print step as its maximum in
       ngspice, which would make the INL sweep about six times slower.
     - minor
     - Every transient gives its maximum step.
     - every bench deck; CI run time
   * - 8
     - Y is 165 mV at 1.1 V and 195 mV at 1.3 V, so a fixed conveyor offset of
       1 mV moves the period by 0.093% across the supply range. The bulk-driven
       pair multiplies its threshold mismatch by gm/gmb when referred to Y, so a
       few mV of random offset alone can break the 1% supply row on real dies,
       while the supply row itself runs without mismatch.
     - serious
     - The input pair and its loads are sized for a small random offset at Y,
       and a project row runs the supply bench under fixed-seed mismatch
       against 1%.
     - supply_mismatch row (supply bench, 10 samples at typical): 0.27 to
       1.29%, 4 samples over 1%, still open; conveyor offset 1.7 mV rms and
       comparator offset about 3 mV rms
   * - 9
     - The comparator preamplifier's large input devices sit on the VL and VH
       taps, which have several hundred kohm behind them. Each crossing kicks the
       tap, and the window at the crossings is wider than the DC taps by 30, 9.4
       and 4.1 mV at 2, 8 and 20 pF (typical), about 160 ns of period at 10 pF.
       The comparator bench times its crossings against the kicked tap, so a
       model built from its delays would fall about 2.6% short.
     - serious
     - The comparator bench and the model's comparator deck time each crossing
       against the tap's own value before the ramp starts, so the kick is
       counted as delay, as the loop sees it. Over 2 to 20 pF at typical the
       lower comparator's delay went from 73 to 79 ns to 98 to 102 ns, and
       the upper one reads 76 to 86 ns (comparator bench).
     - model row (model bench, block figures against the whole oscillator in
       the same run): 1.29, 1.25, 0.39 and 1.65% at typical, slow, fast and
       fast_rc_high (signoff sim, extracted conveyor, commit 4ebe479)
   * - 10
     - With the preamplifier the INL rose from 0.11 to 0.18% to 0.33 to 0.39% of
       span, over the 0.3% stretch row. The in-loop delay bow explains about
       half of it.
     - minor
     - None yet; the rest of the bow is not located.
     - inl row at every corner; listed as open (inl_fine)
   * - 11
     - Crossing of ff, 1.3 V, 70 C with res and cap high, 10 pF. The IBC kick,
       sized open loop, overdrives the input pair, X sits near 0.5 V for about
       5 us and the second period is 67% long. This case comes from a run of the
       whole macro and the loop bench at the crossings of the ranges.
     - serious
     - IBC kick cut from 32 to 28 um. The kick stays open loop and is 2 um from
       the size at which this crossing fails again. With the conveyor drawn,
       the N78 and X3 kicks went from 10 and 12 um to 14 um, because the
       wiring shrank them and the first edge at slow read 22.05 us; one more
       micrometre on either takes this crossing's second-period error to
       0.37 to 0.60%. The kicks were later replaced by a start-up aid that
       ends on the sensed pair bias (case W1).
     - wakeup row at the project corner fast_rc_high: first edge 8.19 us,
       second period 0.048%, X peak 167%; first edge at slow 17.86 us
       (signoff sim, extracted conveyor, commit 3c1be8d; crossings note)
   * - 12
     - ss, 0 C, 1.3 V: the conveyor loop gives 54.1 degrees at 2 and 20 pF,
       because its currents, and so its unity gain, rise with the supply. From
       the same crossing run.
     - serious
     - Cc raised from 8 to 10 um, and a project row holds the margin at 1.1 and
       1.3 V at every corner.
     - phase_margin_supply row (loop bench): 57.6 deg worst, at slow and 1.3 V
       (signoff sim, schematic); 58.5 deg with the extracted conveyor, and the
       conveyor alone gives 57.7 deg extracted (CI run); 61.2 deg extracted
       after the larger X3 kick cap (signoff sim, commit 3c1be8d)
   * - W1
     - fast_rc_high (ff, 1.3 V, 70 C, res and cap high), 10 pF, schematic
       conveyor: first edge 2.96 us, second period +16.8%. The extraction
       passed only because the kick capacitors had been sized against its
       wiring.
     - serious
     - The kick capacitors are gone. A start-up aid pushes the slow nodes until
       a copy of MR in its p-well shows that the pair bias has arrived, and a
       wake timer holds OUT low for about 13 us while the loop settles
       (conveyor start-up aid note).
     - first_edge and second_period rows at fast_rc_high: 18.48 us and 0.038%
       extracted (CI run of commit 82b0f51), 18.52 us and 0.056% on the
       schematic (``signoff sim --schematic``, tree of commit aed083b)
   * - W2
     - Typical, PD raised for 4 us while running: the first two full periods
       after release were -3.0% and +3.5% (S), +24.7% and +1.9% (E) off.
     - serious
     - Any PD pulse sets the aid again and recharges the timer, so every
       release starts as from a long power-down.
     - wake_first_edge and wake_second_period rows (wakeup bench, pulses of
       100 ns, 4 us and 60 us while running) at every corner: at typical the
       4 us pulse gives 0.122% extracted and 0.021% on the schematic (CI run
       of commit 82b0f51 and ``signoff sim --schematic``)
   * - W3
     - Typical, a 100 ns PD pulse while running: the next two periods were
       +5.8% and +3.5% (S), +36% and +27% (E) long.
     - serious
     - As W2. PD is stretched by about 1 us inside the macro, so a short
       pulse resets the conveyor as fully as a long one, and the timer's
       precharge device refills it within the pulse. Pulses shorter than
       100 ns were not simulated.
     - the same rows, 100 ns pulse: 0.020% extracted and 0.003% on the
       schematic at typical, 10 pF
   * - W4
     - Typical, 2 pF: the second full period was -4.3% (S) and +2.4% (E)
       off, because the bias was still settling during the first short
       periods.
     - serious
     - The wake timer keeps those periods off OUT.
     - wake_first_edge_2p and wake_second_period_2p rows at every corner:
       0.21 to 0.53% extracted (CI run of commit 82b0f51); first release at
       typical 0.319% extracted, 0.132% on the schematic
   * - W5
     - Supply row over mismatch, 12 fresh dies at typical (S): 0.12 to 1.12%,
       one over 1%, mean plus three sigma 1.39%. The CI's 10 dies (E): 0.22
       to 1.32%, mean plus three sigma 1.69%.
     - serious
     - Second stage balanced at X3 and chopped, comparators at about 2 mV
       rms each. 40 dies at typical: mean 0.203%, sigma 0.157%, mean plus
       three sigma 0.674%, worst 0.652%. 20 dies at slow: 0.225%, 0.164%,
       0.715%, worst 0.633% (E).
     - supply_mismatch row; ``make supply-yield`` on commit c28a2d2
   * - R1
     - A chopper that swaps only the bodies and drains of M1 and M2 cancels
       neither the loads' nor the second stage's offset.
     - serious
     - The second stage became an NMOS pair into a PMOS mirror at the current
       density of M14, chopped by the latch at its gates and at NL and X3.
       Its offset, which is most of the random offset in one chop state
       (3.1 mV rms), averages to 1.35 mV rms over both states on 20 dies
       (extracted). Three choppers spanning the first stage as well were
       simulated and failed at 2 pF or on the supply bench (note on the
       conveyor chopper), so the pair's and the loads' offsets are not
       cancelled.
     - ccii testbench, x_offset_high_mv and x_offset_low_mv, 20 samples;
       chopper_swap row and its planted fault ccii_chopper_clock_held;
       pending item conveyor_chopper for the first stage
   * - R2
     - Idle CRL and CRH held on the VL tap would stretch the second period by
       about 10%.
     - serious
     - Idle capacitors held at VSS or on a node of their own.
     - not built yet (pending item reference_channel)
   * - R3
     - A channel gate in the ramp path, with the comparators on the loop side,
       narrows the window by its drop, about 12% of period over the supply.
     - serious
     - One steer pair a channel, comparators behind a sense gate.
     - not built yet (pending item reference_channel)
   * - R4
     - A comparator sized to about 1 mV needs 4.5 times the pair's area, and
       an auto-zero switch from a minimum gate is near 8 Mohm at ss, 1.1 V,
       0 C.
     - serious
     - 2 mV rms a comparator with the conveyor chopped, input capacitance held
       constant or the switch built as a sense gate. The comparators are
       sized: the core's mirrors stand on poly resistors of about 80 mV and
       the preamplifier pair stays at W=32 L=1, so no switch sits on SENSE
       and the input capacitance moves by at most 0.14 pF over the window.
     - ``make comparator-offsets``: 1.77 and 1.95 mV rms over 20 samples at
       typical (run on commit 8010812, schematic); rows comparator_cin_span_lo
       and comparator_cin_span_hi; supply_mismatch row; ``make
       supply-yield`` on commit c28a2d2
   * - R5
     - OUT is low in power-down, so a channel register clocked by its falling
       edge keeps the old channel through power-down.
     - minor
     - The channel register loads CH while PD is high.
     - not built yet (pending item reference_channel)
   * - V1
     - The drawn conveyor still held the kick capacitors and had no IBS pin,
       so no whole-oscillator bench could extract it.
     - serious
     - The conveyor was redrawn with the aid, MRS in the Y p-well beside MR,
       and a short IBS route (94 fF of wiring on IBS had made the aid end
       0.5 us late).
     - ccii sign-off (DRC, LVS and phase margin on the extraction) in CI
   * - V2
     - ff, 1.3 V, 70 C with res high and cap low (a crossing), 2 pF: second
       period 8.0% off, because the G34 and X3 pulls overshot X to 0.52 V.
       Two of eight mismatch dies at fast_rc_high gave -4.4% and -8.1%.
     - serious
     - G34 and X3 pulls halved (4 and 8 Mohm).
     - private runs with the schematic conveyor: 0.36% at that crossing and
       0.07% on both dies (conveyor start-up aid note); wake rows at every
       corner and the crossings run
   * - V3
     - The supply ramped from 0 V with PD held low sets neither the aid nor
       the timer, so OUT shows the conveyor's start-up (typical, 10 pF:
       periods +86%, -1.4%).
     - minor
     - Power-up is a release: a supply detector raises the internal
       power-down below its trip (case T3).
     - powerup rows (see T3)
   * - V4
     - OUT = QB and READY is asynchronous, so READY rising a few ns before QB
       falls gives a runt pulse on OUT (3 ns, 0.93 V peak at 10.93 pF,
       typical).
     - minor
     - The output gate of case T1.
     - rows gate_narrowest_pulse and wake_narrowest_pulse (see T1)
   * - T1
     - OUT = QB AND READY cuts the first pulse wherever READY rises: 116 ns
       of a 771 ns half period at fast, 2 pF, after the 100 ns power-down,
       and a 3 ns runt at 0.93 V peak in one run.
     - serious
     - READY is latched into EN only while QB is low, as in a latch-based
       clock gate, and OUT = QB AND EN.
     - row gate_narrowest_pulse on the gate testbench (100% at typical,
       0.97% with the planted fault control_gate_wrong_phase), and rows
       wake_narrowest_pulse and wake_narrowest_pulse_2p (at least 99.3% at
       the four corners and five crossings, crossings note)
   * - T2
     - The timer discharged 0.8 pF of MIM from VDD with a fixed 50 nA, so it
       grew with VDD and the MIM corner: 1.013% on the 2 pF second period at
       ff, 1.1 V, 70 C and a 19.69 us first edge at ss, 1.3 V, 0 C. It also
       masked a conveyor that settles about 10 us after release.
     - serious
     - An RC timer of res_high_po and an lvt gate, switch at the VSS end,
       and a second RC of the same devices that holds SENSE at VSS for about
       half the timer, so that at 10 pF the first ramp reaches the upper tap
       after READY (notes on the first edge against the conveyor's settling
       and on the timer's discharge switch). Aid pulls of 4 and 16 Mohm on
       X3 were also tried and did not widen the window.
     - wake rows at the four corners and the five crossings: first edge at
       most 18.83 us (fast_rc_high, 10 pF), second period at most 0.74%
       (slow_rc_low, 2 pF) and 0.64% at ff, 1.1 V, 70 C (crossings note)
   * - T3
     - A 20 us supply ramp with PD held low, typical: first two periods +63%
       and +3.4% (S), -6.1% and +1.2% (E).
     - serious
     - A supply detector raises the internal power-down below its trip (0.90
       to 1.02 V rising, 30 to 37 mV of hysteresis, over the corners and
       crossings), so power-up is a release.
     - rows powerup_first_edge and powerup_second_period at 10 us and 100 us
       ramps at every corner (at most 17.84 us and 0.16%, with edges counted
       from the end of the ramp); ``make powerup-slow-ramp`` for 1 ms. While
       VDD still rises the periods are 6 to 8% short at fast on a 100 us
       ramp, which the datasheet states.
   * - T4
     - The Y and XF p-wells sit in deep n-well, but their junctions used the
       n+ to p-well diode, about three times too much capacitance on X and Y.
       The kit's pw2dn card makes false currents with its fixed rs.
     - serious
     - A copy of the kit's pw2dn card with rs = 0 under a project name, in
       ``cells/ccii_wells.spice``, at the drawn areas (note on the well
       junction model).
     - 0.939 pF on Y at 1 V reverse, equal to the kit's card (plain
       ngspice); phase-margin and wake rows with the new junctions
   * - U1
     - A capacitor that holds the stretch node while VDD rises would need
       about 0.42 pF for each microsecond of ramp.
     - serious
     - The supply detector of T3.
     - powerup rows (see T3)
   * - U2
     - PDI = NAND(PDRAWB, STRETCHB) followed PD directly, so a 1 to 3 ns PD
       pulse gave a PDI of a few ns that could force the latch halfway down a
       ramp (3.6% on one period, S, typical).
     - serious
     - PDI comes from the stretch node alone through a Schmitt trigger. The
       stretch's charge PMOS was then narrowed, because at fast a 3 ns pulse
       still counted (note on the PD filter).
     - rows wake_short_pulse and wake_short_pulse_2p (a 2 ns pulse moves the
       period by at most 0.12%), pd_filter_ignores_5ns and
       pd_filter_takes_50ns at every corner
   * - U3
     - With the reference channel built, a power-up with PD low never loads
       CH, so the first periods can come from the wrong capacitor.
     - minor
     - The channel register will load while PDI is high, which the supply
       detector also raises at power-up.
     - not built yet (pending item reference_channel)
   * - H1
     - The loop testbench, which judges the binding phase-margin row, had no
       junction on X or Y, while the oscillator carries 0.5 to 1.6 pF on X.
     - serious
     - The loop, conveyor and model testbenches place ``ccii_wells`` beside
       the conveyor.
     - phase_margin and phase_margin_supply rows on the loop testbench
       (66.6 and 63.3 degrees at 2 and 20 pF at typical, extracted
       conveyor)
   * - H2
     - Five PMOS at L = 0.15 sat off with VDD across them in power-down,
       about 12 nA of the 16.6 nA at fast.
     - minor
     - XAIDBP1, XAIDBP2 and XAIDPP at L = 0.18 in the schematic and the
       layout, XPDRP1, XPDRP2 and XINV3P hvt.
     - powerdown_current row (12.9 nA at fast before the supply detector,
       ``signoff sim`` of the powerdown testbench on the tree of commit
       61542f0)
   * - H3
     - Comments whose figures contradicted their devices: XRAI, XLINK and
       the divider's XSWITCH.
     - minor
     - The comments give the devices' own figures.
     - reading of the three comments
   * - K1
     - The first edge passes 20 us for sensors between about 6 and 8 pF at
       slow and fast_rc_high: 20.92 us at slow, 7 pF, and 21.68 us at 7.5
       pF, 20.23 us at fast_rc_high, 6.3 pF. There the first ramp after the
       hold reaches the upper tap just before READY, so the gate waits a
       whole period.
     - serious
     - None in the circuit yet. A shorter timer with a longer hold moves the
       crossover down, but by the start-up windows of the note on the first
       edge it takes the 2 pF second period to about 1.2% at ff, 1.1 V, 70 C
       and 1.5% at ss, 1.1 V, 0 C with res low. The datasheet gives the first edge
       over the range (pending item first_edge_mid_range).
     - wakeup testbench at 5 to 8 pF at slow and 5.5 to 7 pF at
       fast_rc_high (datasheet, Power-down and wake-up)
   * - K2
     - The hold does not leave a settled conveyor: at fast, 2 pF, X is still
       227 mV at the end of the hold against 193.7 mV settled, and an OUT
       armed at the end of the hold gives first periods 2.7% and 1.8% off at
       slow, 2 pF. Comments and the datasheet said the hold waits for the
       conveyor to settle.
     - minor
     - The comments and the datasheet say that the hold places the first
       ramp and the timer hides the settling.
     - reading of the steer cell, the wake-up note and the datasheet
   * - K3
     - The filter's margin at fast is 1 to 2 ns: a pulse with a 6 ns flat
       top and 1 ns edges counts, one with a 4 ns top is ignored, without
       mismatch.
     - minor
     - The datasheet gives the ignored pulse as the rows' 5 ns pulse (4 ns
       flat top and 1 ns edges) and states the margin.
     - rows pd_filter_ignores_5ns and pd_filter_takes_50ns at every corner,
       without mismatch
   * - K4
     - The wake cell said its gate capacitors are in inversion over the whole
       swing (13% lower near the trip at ss, 0 C) and gave the trip as 0.49
       to 0.56 of VDD (0.488 at slow), and the wake testbench printed volts
       under a name ending in pct.
     - minor
     - Comments reworded, and the measure renamed timer_trip_v.
     - reading of the wake cell and testbench
   * - S1
     - The plan holds that a chopper over the whole amplifier also cancels
       the old second stage's supply-dependent offset. That offset is a gain
       term (X3 minus N78, -126 to +55 mV over the supply at typical, over a
       gain near 310), so it keeps its sign in both chop states. With the
       plan's chopper the supply bench gave 2.02% at typical and 2.81% at
       slow, because D1 and D2 had to turn over at every swap.
     - serious
     - The second stage's diode node NL is referred to VDD like X3, so the
       stage needs almost no input over the supply: x_offset_shift_mv -0.11
       mV against 0.46 mV at typical (extracted).
     - ccii testbench offset_period_shift_pct; supply row at every corner
   * - S2
     - A chopper whose modulator swaps the pair's wells at every edge of CHG
       puts the loop error on D1 and D2 with a sign that turns at every swap,
       and the wells act with the 0.3 Mohm tap of Y as a switched-capacitor
       path. At 2 pF the loop ran X 4 to 60 mV from Y and took 20 to 40 us to
       settle (schematic and extracted, three variants).
     - serious
     - No first-stage chopper in the cell. The second stage is chopped where
       its nodes are fast.
     - note on the conveyor chopper; pending item conveyor_chopper
   * - C1
     - The chopped second stage has a large offset in each chop state: X
       minus Y sigma 3.1 and 3.3 mV on 20 dies (6.2 and 6.7 mV on the
       reviewer's 10), so X moves by 2d, up to 26 mV, at every swap, against
       the few mV the plan assumes. The first stage's gain is near 1.6 and RT
       raises the tails' and the mirror's share.
     - moderate
     - Not fixed. The mean of the states is 1.35 mV rms and the supply yield
       record holds (0.674% mean plus three sigma at typical). Comments no
       longer claim a small offset.
     - ccii testbench with 20 samples; ``make supply-yield``; pending item
       chopper_state_offset
   * - C2
     - The first stage is not chopped, so its random offset stays (0.096%
       sigma of the offset's period shift, up to 0.234%), and the plan still
       describes a chopper over the whole amplifier.
     - moderate
     - Three attempts at the whole-amplifier chopper are recorded. The 40-die
       and 20-die records meet the 1% target.
     - pending item conveyor_chopper; ``make supply-yield`` on commit c28a2d2
   * - C3
     - The chopper clock buffer at L=0.15 raised the power-down current at
       fast from 12.9 to 16.6 nA.
     - minor
     - Buffer devices at L=0.18: 11.1 nA at fast.
     - powerdown_current row
   * - C4
     - After the reroute, CA still couples 4.15 fF to D1 against 0.45 fF to D2.
     - minor
     - Not fixed. The note gives the figure. The kick changes sign at every
       edge.
     - not isolated by any run
   * - C5
     - Comments and note figures on XCC, RT, X3 minus NL at ss 1.1 V and the
       mirror's current density were not true.
     - minor
     - Rewritten to the measured figures.
     - reading of the cell and the chopper note
   * - C6
     - The chopper_swap row checks only the gate swap, so a stuck drain
       switch would pass it.
     - minor
     - Not fixed. A drain switch stuck in one state reverses the loop in the
       other state, which the phase-margin rows in both states would see,
       but no planted case shows it.
     - phase_margin rows in both chop states, not proven by a planted case
   * - C7
     - At slow_rc_low the 2 pF second period uses half its margin (0.495%).
     - minor
     - None needed. The crossing gave 0.735% with the previous conveyor
       (crossings note, section on the RC wake timer).
     - crossings note, section on the chopped second stage
   * - B1
     - IB arriving 40 us after the supply, PD low, starts the loop without the
       wake-up: an OUT low pulse is 69% of a half period (extracted conveyor).
     - minor
     - Documented: IB must flow before PD is released.
     - no sign-off run
