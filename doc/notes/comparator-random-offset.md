# Comparator: random offset of the small mirrors

## Failure

Scratch DC sweeps of both comparators with the kit's tt_mm models at 1.2 V, 27 C (twelve fixed seeds, schematic, the signoff mismatch run was not made) gave random offsets with a spread of about 14 mV rms per comparator, and several samples beyond 20 mV. That is far from modest. At 10 pF each mV of offset moves a delay by about 10 ns, so it also widens the window and the untrimmed period spread.

## Cause

The input pair is not the problem: a pair of W=16, L=1 low-threshold NMOS devices shows about 1.2 mV rms. The first stage has a gain near 1, so the loads and mirrors refer to the input almost one to one. With these models a pair of pfet_01v8_lvt at W=1, L=0.5 differs by about 18 mV rms in gate voltage, and a pair of nfet_01v8 at W=0.5, L=0.5 by about 15 mV. Making only the NMOS mirrors or only the PMOS devices four times larger left the spread near 14 mV, because the other group still dominates.

## Status

Reduced to about 3 mV rms per comparator by the third attempt below. The earlier state and the first two attempts are kept as they were recorded.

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

## Mismatch run of the comparator testbench

The comparator testbench was run with 20 fixed-seed mismatch samples at typical (`signoff sim signoff/pitcap.toml comparator --corner typical --samples 20 --out build/cmp-mc`, schematic). Each delay is timed from the crossing of the sensor node with its own tap, so a random offset shows up as a delay that moves with the slope.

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
