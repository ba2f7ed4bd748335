Design review
=============

The plan of pitcap was reviewed before any circuit was drawn, by reviewers who had
no part in it and who worked concrete cases by hand. A second reading of the plan
added case 8. Cases 9 and 10 come from a review of a later change, the
comparator's resistor-loaded preamplifier, by a reviewer with no part in it, who
ran short simulations. This table keeps each failing case, what was done about it,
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
       0.37 to 0.60% (listed as open, startup_open_loop).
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
