# Comparator: random offset of the small mirrors

## Failure

Scratch DC sweeps of both comparators with the kit's tt_mm models at 1.2 V, 27 C (twelve fixed seeds, schematic, the signoff mismatch run was not made) gave random offsets with a spread of about 14 mV rms per comparator, and several samples beyond 20 mV. That is far from modest. At 10 pF each mV of offset moves a delay by about 10 ns, so it also widens the window and the untrimmed period spread.

## Cause

The input pair is not the problem: a pair of W=16, L=1 low-threshold NMOS devices shows about 1.2 mV rms. The first stage has a gain near 1, so the loads and mirrors refer to the input almost one to one. With these models a pair of pfet_01v8_lvt at W=1, L=0.5 differs by about 18 mV rms in gate voltage, and a pair of nfet_01v8 at W=0.5, L=0.5 by about 15 mV. Making only the NMOS mirrors or only the PMOS devices four times larger left the spread near 14 mV, because the other group still dominates.

## Status

Reduced to about 1.8 to 2.0 mV rms per comparator by the fourth attempt below, the degenerated core, which meets the 2 mV rms that pitcap architecture, Supply row over mismatch, gives each comparator. The earlier states and attempts are kept as they were recorded.

After the release clamp change the random offset was still about 10 mV rms per comparator.

A scratch mismatch run with twelve comparators of each kind in one deck (tt with mismatch, 1.2 V, 27 C, seed 1, DC sweep in 0.5 mV steps, schematic) gave 8.7 mV rms for the lower and 12.0 mV rms for the upper comparator with the present cell. The signoff mismatch run (`--samples 20`) was not made.

One attempt was simulated and not kept. Every PMOS of the first two stages became a unit of pfet_01v8_lvt, W=2 L=1, over 600 kohm of res_high_po, with a 1:1 copy into a degenerated NMOS mirror (nfet_01v8, W=1 L=2, over 600 kohm) and a single-unit third stage. The same scratch run gave 3.5 mV rms (lower) and 2.8 mV rms (upper). The comparator testbench at typical (signoff sim, schematic) then gave delays of 123 to 220 ns and a bow of 12.5 and 12.7 ns, against 30 to 40 ns and 1.6 ns before and a bow limit of 12 ns. The degeneration raises the impedance of A, B and C1 by about 4, and the larger gates add to their capacitance, so every stage lags by tens of ns.

The headroom sets the limit. At ss, 0 C, 1.1 V the upper pair keeps only about 0.22 V of drain-source voltage, so the load resistors can take no more than about 120 mV, which cuts the mirror error by only about 3. A form that can reach 2 mV is likely a folded first stage whose PMOS current sources are driven from a local bias node. Their gates then load no signal node, so they can be made large and degenerated, and with each source set above the tail current no branch ever turns off, so recovery stays fast. It needs a local PMOS bias and about 0.2 uA more.

## Third attempt

A resistor-loaded preamplifier now sits in front of the core. Its low-threshold NMOS pair (W=32 L=1, twelve bias units, 600 nA) works into two res_high_po loads of about 1 Mohm on the switched supply, and its outputs PA and PB drive the core pair (now W=8 L=0.5) crossed, so OUT keeps its sense. The loads drop about 0.3 V, which gives a gain near 8 because the gain of a weak-inversion pair with resistor loads is the drop over nUT. Poly loads have no threshold to mismatch, so the core's loads and mirrors reach the input divided by that gain, and no folded stage or local bias is needed. The drop does not follow VDD, so both comparators run their core at the same voltage below the supply and the window offset stays near zero.

The speed is set by PA and PB, which carry the poly capacitance of the loads and the core pair's gates. A W=16 L=1 core pair gave about 100 ns at typical, and W=8 L=0.5 with the larger preamplifier current brought it to the figures below. A higher drop (0.32 V at 400 nA) lowered the offset only from 3.6 to 3.2 mV rms, because the preamplifier pair itself then dominates, so its width was doubled instead.

Scratch mismatch runs (twelve lower and twelve upper comparators in one deck, tt with mismatch, 1.2 V, 27 C, seed 1, schematic) gave these spreads.

| Cell | Lower (mV rms) | Upper (mV rms) |
|---|---|---|
| present cell, before this attempt | 14.9 | 16.0 |
| preamplifier, 400 nA, 0.8 Mohm, core pair W=4 | 5.2 | 6.2 |
| preamplifier, 600 nA, 1 Mohm, core pair W=4 | 2.5 | 3.3 |
| preamplifier, 600 nA, 1 Mohm, pair W=32, core pair W=8 (kept) | 2.5 | 3.0 |

The preamplifier alone (trip point of PA against PB) accounts for 1.6 mV rms of the kept version. The signoff mismatch run of the comparator's offset sweep alone (a scratch testbench holding only the offset sweep of the comparator testbench, fixed seeds, schematic) finished 8 of 20 samples, with 3.2 mV (lower) and 4.2 mV (upper) sample standard deviation. These two small sets bracket the result near 3 mV, so the aim is met only roughly, and the full `--samples 20` run of the comparator testbench was not made.

The comparator testbench (signoff sim, schematic, no mismatch) gave these figures for the kept version.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Delay, lower, 2 to 20 pF (ns) | 72.8 to 79.2 | 86.4 to 91.5 | 62.0 to 70.2 | 120 at slow |
| Delay, upper, 2 to 20 pF (ns) | 72.0 to 78.2 | 86.1 to 90.4 | 61.5 to 68.5 | 120 at slow |
| Bow, lower / upper (ns) | 2.6 / 3.0 | 2.7 / 1.6 | 1.9 / 2.6 | 12 |
| Shift at 10 pF, lower / upper (ns) | 2.28 / 2.03 | 3.97 / 3.12 | 1.86 / 1.52 | 5 |
| Window offset (mV) | -0.01 | -0.03 | 0.05 | 1 |
| Release glitch, lower / upper (ns) | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| Current, idle / after a decision (uA) | 1.04 / 1.72 | 1.00 / 1.54 | 1.16 / 1.95 | 1.2 budgeted |
| Power-down current (nA) | 0.39 | 0.25 | 0.40 | 5 |
| Failures | 0 | 0 | 0 | 0 |

The whole oscillator with this cell (signoff sim, schematic, typical) gave a period of 6.087 us at 10 pF, a supply shift of 0.72%, 9.38 uW against 12 uW, a first edge at 10.27 us and a second-period error of 0.004%. The inl testbench (typical, schematic) gave 0.35% of span, which meets the 1% row but not the 0.3% stretch row. A run of the same testbench with the previous cell gave 0.17%. A delay that is flat in C adds no bow, so the length of the delay is not the cause. Whole-oscillator probes at typical show an in-loop delay bow of about 4 ns a comparator at 8 pF, about 17 ns of period, which explains about half of the rise; the rest is not located yet. At the slow corner the period is 6.83 us against the 7.5 us limit.

On the comparator testbench each comparator draws 1.04 uA idle and 1.72 uA after a decision at typical. In the running oscillator at typical and 10 pF, the state after a decision lasts only about two delays a period, and a probe on each comparator's supply reads 1.07 and 1.09 uA on average, under the 1.2 uA that pitcap architecture, Budgets gives a comparator. The macro draws 9.38 uW against 12 uW. The delay has about doubled, but it is nearly constant in C, so the bow and the supply shift stay small.

The preamplifier's W=32 devices have their gates on VL and VH, which are taps of several hundred kohm, so each crossing kicks the tap. In the whole oscillator at typical the window at the crossings is wider than the DC taps by 30, 9.4 and 4.1 mV at 2, 8 and 20 pF, about 160 ns of period at 10 pF, against about 58 ns with the previous cell. The term is nearly flat in C and does not follow VDD, so the period, gain, INL and supply rows hold, but the comparator testbench times its crossings against the kicked tap and does not see it. The period model must take its window from the loop, or the taps need decoupling. This stays open.

## Mismatch run of the third attempt

The comparator testbench was run with 20 fixed-seed mismatch samples at typical (`signoff sim signoff/pitcap.toml comparator --corner typical --samples 20 --out build/cmp-mc`, schematic), on the cell of the third attempt. Each delay is timed from the crossing of the sensor node with its own tap, so a random offset shows up as a delay that moves with the slope.

| Figure | Smallest | Largest | Mean | Sigma |
|---|---|---|---|---|
| Offset, lower (mV) | -6.76 | 5.00 | -0.61 | 3.21 |
| Offset, upper (mV) | -4.76 | 6.36 | 0.95 | 3.35 |
| Window offset (mV) | -8.93 | 11.08 | 1.56 | 4.96 |
| Delay, lower, 2 pF (ns) | 65.3 | 92.1 | 76.4 | 8.2 |
| Delay, lower, 10 pF, 1.1 V (ns) | 24.4 | 156.4 | 86.9 | 36.8 |
| Delay, lower, 10 pF, 1.3 V (ns) | 35.1 | 139.2 | 83.5 | 29.5 |
| Delay, lower, 20 pF (ns) | -16.8 | 211.6 | 92.3 | 63.1 |
| Delay, upper, 2 pF (ns) | 60.7 | 95.0 | 76.7 | 9.2 |
| Delay, upper, 10 pF, 1.1 V (ns) | 23.2 | 156.8 | 90.4 | 38.8 |
| Delay, upper, 10 pF, 1.3 V (ns) | 30.9 | 142.5 | 86.6 | 32.1 |
| Delay, upper, 20 pF (ns) | -16.2 | 209.5 | 98.6 | 66.1 |
| Bow, lower (ns) | 1.10 | 3.41 | 2.18 | 0.60 |
| Bow, upper (ns) | 1.19 | 4.43 | 2.98 | 0.99 |
| Shift at 10 pF, lower (ns) | 0.55 | 17.16 | 5.90 | 5.44 |
| Shift at 10 pF, upper (ns) | 0.86 | 14.27 | 6.86 | 3.31 |

The run confirms about 3 mV rms a comparator. The window offset row (1 mV) is a systematic row, but 18 of the 20 samples lie outside it. The shift rows hold at every corner without mismatch, yet 17 of the 20 samples exceed 5 ns in one comparator, because an offset that does not follow VDD is crossed at a slope that does. Three samples report a failure, each a negative delay at 20 pF, where an offset of a few mV trips the comparator before its tap is reached. The bow stays under 4.5 ns in every sample. These are the same random offsets that break the supply row under mismatch.

## Fourth attempt: degenerated core

The preamplifier of the third attempt is kept, with its pair unchanged (W=32 L=1), and the core behind it is made to match. Every mirror device of the core (XLA, XLB, XPA, XPB, XQ, XNA, XNB and XN3) now stands on a res_high_po resistor that drops about 80 mV, 0.4 Mohm under each 200 nA diode load and 0.2 Mohm under each 400 nA mirror device. Degeneration divides the current error of each mirror by 1 + gm R, about 3.3, and adds no gate area to A, B or C1, so it costs less speed than the same gain in device area. The preamplifier runs at 800 nA (sixteen bias units) into 0.75 Mohm loads, which keeps its drop near 0.3 V and its gain near 9, and shortens the delay at PA and PB. The headroom comes from the preamplifier's drop, which sets the core pair's gates 0.3 V below the supply. At ss, 0 C, 1.1 V the core pair keeps 0.24 V of drain-source voltage and XPA keeps 0.29 V (plain ngspice operating point, schematic).

Sizing was chosen over auto-zero because it reaches the 2 mV within the constraints. The capacitance that each comparator puts on SENSE moves by at most 0.14 pF over 0.45 to 0.8 VDD, against the 0.5 pF allowed, and the delay stays under 120 ns at the slow corner. An auto-zeroed comparator would need the latch state and a change of the top level, and a sense gate on SENSE (pitcap architecture, Supply row over mismatch; design review case R4).

### Where the offset comes from

Plain ngspice runs of 20 or 40 lower and as many upper comparators in one deck, with the kit's mismatch drawn when the deck is read (tt, 1.2 V, 27 C, fixed seed, schematic, each trip point taken from a 1 mV/us ramp of the input difference against ideal taps), gave the shares below. A group was removed by making its devices eight times larger in area or more, so each share is the variance that this removed.

| Cell | Lower (mV rms) | Upper (mV rms) |
|---|---|---|
| third attempt, 20 of each | 4.17 | 2.42 |
| third attempt, NMOS mirror eight times larger | 3.01 | 1.46 |
| third attempt, PMOS diode loads eight times larger | 3.13 | 2.32 |
| third attempt, PMOS mirror eight times larger | 3.76 | 2.35 |
| third attempt, every core mirror eight times larger | 1.83 | 1.45 |
| degenerated core, core pair W=4, six core units, 40 of each | 1.46 | 1.78 |
| the same with a preamplifier pair eight times larger | 0.96 | 1.21 |
| kept cell (core pair W=8, eight core units), 40 of each | 1.67 | 1.40 |
| kept cell with 120 mV of degeneration in place of 80 mV, 40 of each | 1.57 | 1.35 |

The NMOS mirror and the PMOS loads of the core were the largest terms. With the core degenerated, the preamplifier pair gives about 1.2 mV rms and the core about 1.0 mV rms. Raising the degeneration from 80 mV to 120 mV narrows the spread by only about 5%, because the preamplifier pair then dominates, so the headroom was kept.

### Attempts that were not kept

Each of these was run in the comparator testbench (signoff sim, schematic, `--samples 0`, with a latch input gate in place of the control blocks) and in the scratch mismatch deck above, whose two seeds give the ranges.

| Attempt | Lower / upper (mV rms) | Delay, lower, slow (ns) | Why not kept |
|---|---|---|---|
| every core mirror eight times larger in area, no degeneration | 1.83 / 1.45 | 185 to 186 | the gates on A, B and C slow every stage |
| degenerated core, pair W=48 L=1.5, core pair W=4, six core units | 1.18 to 1.38 / 1.46 to 1.67 | 140 to 144 | over 120 ns |
| the same with the pair at W=64 L=1 | 1.21 to 1.40 / 1.48 to 1.70 | 139 to 150 | over 120 ns |
| pair W=64 L=1 with 15 fF or 25 fF neutralizing capacitors across the pair | not run | 138 to 146 | no faster, bow up to 9.4 ns |

A larger preamplifier pair lowers its own share, but it slows the lower comparator twice over. While SENSE falls toward VL, PTAIL follows it down the whole ramp and couples through the VL-side gate into the divider, so VL sags by a few mV before the crossing (4.7 mV at slow, 10 pF, with the pair at W=64). The sag is the divider's resistance times that capacitance times the slope, so it is a fixed delay, flat in C and in VDD, of about 27 ns with W=32 and 51 ns with W=64. The pair's drain and overlap capacitance also load PA and PB (37 ns against 53 ns). The upper comparator sees much less of it (9 ns with W=32), because its VH-side device carries the tail until SENSE arrives and PTAIL stays put. Neutralizing capacitors from PB to INP and from PA to INN cancel only the charge of the pair's switching and left the sag in place.

### Mismatch run

`make comparator-offsets` runs `signoff sim signoff/pitcap.toml comparator --corner typical --samples 20 -j 2 --out build/comparator-offsets`. Its run on the tree of commit 8010812 (schematic) gave these figures over the 20 samples. The samples are judged here only, and not in CI.

| Figure | Smallest | Largest | Mean | Sigma |
|---|---|---|---|---|
| Offset, lower (mV) | -3.82 | 3.32 | -0.39 | 1.77 |
| Offset, upper (mV) | -3.32 | 3.54 | -0.01 | 1.95 |
| Window offset (mV) | -6.65 | 6.77 | 0.38 | 2.97 |
| delay_supply_pct (%) | 0.00 | 0.58 | 0.15 | 0.15 |
| Shift at 10 pF, lower (ns) | 0.15 | 9.72 | 3.08 | 2.45 |
| Shift at 10 pF, upper (ns) | 0.01 | 7.10 | 3.39 | 2.15 |
| Bow, lower (ns) | 0.52 | 1.87 | 0.98 | 0.41 |
| Bow, upper (ns) | 2.89 | 4.26 | 3.42 | 0.36 |
| Capacitance span on SENSE, lower / upper (fF) | 70 / 50 | 111 / 61 | 76 / 53 | 12 / 2.7 |
| Idle current (uA) | 1.13 | 1.37 | 1.24 | 0.06 |

Both comparators are at or under 2 mV rms, the upper one with little margin. Every sample reports zero failures, and no delay at 20 pF comes out negative. The mismatch still moves delay_supply_pct by up to 0.58% in one sample, because a random offset does not follow VDD. That is the same term that the supply row over mismatch carries, now with about 0.6 of its former size.

### Corners and crossings

The comparator testbench (signoff sim, schematic, `--samples 0`) gave these figures on the tree of commit 8010812. The crossings come from `signoff sim sweeps/crossings.toml comparator --corner slow_rc_low,typical_rc_low,typical_rc_high --samples 0 -j 2` and from `signoff sim signoff/pitcap.toml comparator` at `--corner slow --at vdd=1.1`, `--corner slow --at vdd=1.3` and `--corner fast --at vdd=1.1`. The testbench always measures the shifts and delay_supply_pct between 1.1 V and 1.3 V, so those do not change between the two slow crossings. Delays are the smallest and largest over 2 to 20 pF. The latch shift is the change of the two latch delays behind the comparators from 1.1 V to 1.3 V.

| Corner or crossing | Delay lo / hi (ns) | Bow lo / hi (ns) | Shift lo / hi (ns) | Latch shift (ns) | delay_supply_pct | Window offset (mV) | Capacitance span lo / hi (fF) | Idle / peak current (uA) | Power-down (nA) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 91.6-100.1 / 70.4-84.2 | 1.31 / 3.32 | 0.31 / 0.38 | -0.21 | 0.009 | -0.030 | 71 / 52 | 1.23 / 1.94 | 0.36 |
| slow | 103.5-113.3 / 82.5-89.4 | 0.83 / 2.35 | 0.07 / 0.31 | 2.88 | 0.082 | -0.060 | 72 / 54 | 1.18 / 1.72 | 0.25 |
| fast | 80.3-91.2 / 60.8-77.5 | 1.39 / 4.12 | 0.46 / 0.20 | 1.18 | 0.045 | 0.010 | 68 / 48 | 1.36 / 2.13 | 0.38 |
| fast_rc_high | 90.9-114.5 / 88.3-97.5 | 7.25 / 0.96 | 1.48 / 2.77 | 1.00 | 0.071 | -0.009 | 117 / 138 | 1.36 / 2.11 | 0.36 |
| slow, 1.3 V | 103.6-109.1 / 79.2-92.3 | 1.97 / 3.15 | 0.07 / 0.31 | 2.88 | 0.082 | -0.022 | 72 / 58 | 1.22 / 1.91 | 0.34 |
| fast, 1.1 V | 80.1-90.7 / 62.0-76.2 | 1.53 / 3.69 | 0.46 / 0.20 | 1.18 | 0.045 | -0.026 | 65 / 44 | 1.31 / 2.00 | 0.34 |
| slow_rc_low | 80.1-89.4 / 63.6-72.4 | 1.45 / 1.54 | 1.95 / 0.76 | 1.39 | 0.081 | -0.070 | 72 / 50 | 1.18 / 1.76 | 0.29 |
| typical_rc_low | 80.8-88.7 / 62.9-75.3 | 0.66 / 2.21 | 1.72 / 1.00 | 0.25 | 0.031 | -0.030 | 70 / 49 | 1.23 / 1.95 | 0.38 |
| typical_rc_high | 101.4-111.8 / 79.8-92.7 | 1.86 / 3.39 | 0.23 / 0.28 | -0.46 | 0.002 | -0.030 | 92 / 57 | 1.23 / 1.92 | 0.35 |

Every comparator row and target holds at every corner and crossing: the delay stays under 120 ns at slow, the bow under 12 ns, the shifts within 5 ns, the window offset within 1 mV, the power-down current under 5 nA, and the release glitch is 0 ns with no failure reported. The shifts are smaller than those of the third attempt's cell on this testbench (3.65 and 3.61 ns at slow), because the core now needs less overdrive from the ramp.

Each comparator draws 1.23 uA idle at typical on the testbench, against 1.04 uA before. In the whole oscillator the macro draws 10.15 uW at typical and 10 pF against 9.67 uW with the third attempt's cell on the same tree (osc testbench, extracted conveyor), so each comparator takes about 0.2 uA more, near 1.3 uA on average in the loop against the 1.2 uA that pitcap architecture, Budgets gives it. That block budget is missed and stands in the pending list (comparator_current), while the power row of 12 uW holds. Two bias units fewer would meet it, but from the delays of the attempts above they would take the lower comparator past 120 ns at slow (estimate, not simulated).

### Whole oscillator

The osc, supply and inl testbenches were run once with this cell and once with the third attempt's cell on the same tree (signoff sim, extracted conveyor, the other blocks schematic, `--samples 0`).

| Figure | Third attempt | Degenerated core |
|---|---|---|
| Period at 10 pF, typical (us) | 6.144 | 6.127 |
| SENSE from its lowest to its highest point, typical, 10 pF (% of VDD, 25 at the taps) | 30.25 | 30.17 |
| Power, typical (uW) | 9.67 | 10.15 |
| Supply shift at 10 pF, slow (%) | 0.859 | 0.704 |
| Periods at 1.1, 1.2 and 1.3 V, slow (us) | 6.888, 6.853, 6.830 | 6.858, 6.829, 6.810 |
| INL over 2 to 20 pF, typical (% of span) | 0.298 | 0.267 |
| Gain, typical (us/pF) | 0.5542 | 0.5549 |

SENSE swings as far past the taps as before, so the kick of the preamplifier on VL and VH has not grown, because its pair is unchanged. The supply shift at slow falls by 0.16 points, about the change that delay_supply_pct shows on the comparator testbench (0.229% with the third attempt's cell, 0.082% with this one).

### Other testbenches with this cell

These rows were also run once with this cell on the tree of commit 8010812, at each of the four corners (signoff sim, extracted conveyor, other blocks schematic, `--samples 0` unless named). The earlier figures come from the CI run of commit 64b779e, whose cells match the third attempt's.

| Row | Limit | CI run of commit 64b779e, typical / slow / fast / fast_rc_high | This cell, typical / slow / fast / fast_rc_high |
|---|---|---|---|
| period | 4.5 to 7.5 us | 6.14 / 6.89 / 5.39 / 7.25 | 6.127 / 6.858 / 5.395 / 7.240 |
| inl | 1% of span | 0.298 / 0.297 / 0.331 / 0.220 | 0.267 / 0.246 / 0.333 / 0.185 |
| supply | 1% | 0.659 / 0.859 / 0.581 / 0.836 | 0.514 / 0.704 / 0.340 / 0.706 |
| model | 2% | 1.24 / 1.22 / 1.17 / 1.63 | 1.29 / 1.25 / 1.22 / 0.76 |
| first_edge | 20 us | 16.4 / 18.5 / 13.8 / 18.9 | 16.38 / 18.54 / 13.81 / 18.91 |
| second_period | 1% | 0.040 / 0.012 / 0.048 / 0.056 | 0.045 / 0.027 / 0.164 / 0.005 |
| power, typical | 12 uW | 9.67 | 10.15 |
| powerdown_current, fast | 50 nA | 12.9 | 12.9 |
| supply_mismatch, 10 samples at typical | 1% in every sample | 0.09 to 1.37%, 4 over 1% | 0.32 to 0.82% |

Every other wake row (after 100 ns, 4 us and 60 us of power-down, at 10 pF and 2 pF, the narrowest pulse and the 2 ns pulse) also holds at the four corners. The INL misses the 0.3% stretch row at fast (0.333%), as before. The supply row over mismatch now holds on its 10 fixed-seed samples (`signoff sim signoff/pitcap.toml supply --corner typical --samples 10 -j 2`), with a mean of 0.60% and a sigma of 0.17%. The cell adds devices, so the same seeds draw other dies than in earlier runs. The mean plus three sigma is 1.11%, over the 1% that pitcap architecture, Supply row over mismatch, sets on 40 dies, so the conveyor's chopper is still needed. The supply row over mismatch was not run at slow, and the jitter, loop, ccii, blocks, wake, gate, detector and powerup testbenches were not rerun with this cell.

The comparator testbench now takes about 42 s a corner against 21 s before, because the two control blocks and their steer loads double the size of every transient.
