# Comparator: random offset of the small mirrors

## Failure

Scratch DC sweeps of both comparators with the kit's tt_mm models at 1.2 V, 27 C (twelve fixed seeds, schematic, the signoff mismatch run was not made) gave random offsets with a spread of about 14 mV rms per comparator, and several samples beyond 20 mV. That is far from modest. At 10 pF each mV of offset moves a delay by about 10 ns, so it also widens the window and the untrimmed period spread.

## Cause

The input pair is not the problem: a pair of W=16, L=1 low-threshold NMOS devices shows about 1.2 mV rms. The first stage has a gain near 1, so the loads and mirrors refer to the input almost one to one. With these models a pair of pfet_01v8_lvt at W=1, L=0.5 differs by about 18 mV rms in gate voltage, and a pair of nfet_01v8 at W=0.5, L=0.5 by about 15 mV. Making only the NMOS mirrors or only the PMOS devices four times larger left the spread near 14 mV, because the other group still dominates.

## Status

Not fixed in this cut. Devices large enough to reach a few mV would need about 20 square microns of gate each, and the gate load on A, B and C would multiply the delay and the supply shift at this current. A first stage with more gain before the mirrors, for example diode loads with source degeneration, is the likely way out and needs its own recovery check.
