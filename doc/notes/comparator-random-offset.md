# Comparator: random offset of the small mirrors

## Failure

Scratch DC sweeps of both comparators with the kit's tt_mm models at 1.2 V, 27 C (twelve fixed seeds, schematic, the signoff mismatch run was not made) gave random offsets with a spread of about 14 mV rms per comparator, and several samples beyond 20 mV. That is far from modest. At 10 pF each mV of offset moves a delay by about 10 ns, so it also widens the window and the untrimmed period spread.

## Cause

The input pair is not the problem: a pair of W=16, L=1 low-threshold NMOS devices shows about 1.2 mV rms. The first stage has a gain near 1, so the loads and mirrors refer to the input almost one to one. With these models a pair of pfet_01v8_lvt at W=1, L=0.5 differs by about 18 mV rms in gate voltage, and a pair of nfet_01v8 at W=0.5, L=0.5 by about 15 mV. Making only the NMOS mirrors or only the PMOS devices four times larger left the spread near 14 mV, because the other group still dominates.

## Status

Not fixed. The release clamp change leaves the nominal figures as they were, and the random offset is still about 10 mV rms per comparator.

A scratch mismatch run with twelve comparators of each kind in one deck (tt with mismatch, 1.2 V, 27 C, seed 1, DC sweep in 0.5 mV steps, schematic) gave 8.7 mV rms for the lower and 12.0 mV rms for the upper comparator with the present cell. The signoff mismatch run (`--samples 20`) was not made.

One attempt was simulated and not kept. Every PMOS of the first two stages became a unit of pfet_01v8_lvt, W=2 L=1, over 600 kohm of res_high_po, with a 1:1 copy into a degenerated NMOS mirror (nfet_01v8, W=1 L=2, over 600 kohm) and a single-unit third stage. The same scratch run gave 3.5 mV rms (lower) and 2.8 mV rms (upper). The comparator testbench at typical (signoff sim, schematic) then gave delays of 123 to 220 ns and a bow of 12.5 and 12.7 ns, against 30 to 40 ns and 1.6 ns before and a bow limit of 12 ns. The degeneration raises the impedance of A, B and C1 by about 4, and the larger gates add to their capacitance, so every stage lags by tens of ns.

The headroom sets the limit. At ss, 0 C, 1.1 V the upper pair keeps only about 0.22 V of drain-source voltage, so the load resistors can take no more than about 120 mV, which cuts the mirror error by only about 3. A form that can reach 2 mV is likely a folded first stage whose PMOS current sources are driven from a local bias node. Their gates then load no signal node, so they can be made large and degenerated, and with each source set above the tail current no branch ever turns off, so recovery stays fast. It needs a local PMOS bias and about 0.2 uA more.
