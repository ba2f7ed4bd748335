# Conveyor: supply-tracking second stage costs random offset

## What failed

A second stage whose diode side follows VDD like X3 removes most of the systematic X-to-Y offset shift over supply, but it raises the random offset. On a private copy of the tree (signoff sim, ccii and loop benches, schematic) the candidate below gave these figures at typical, slow and fast:

| Figure | Cell before this pass | Candidate |
|---|---|---|
| x_offset_shift_mv | 0.458 / 0.581 / 0.374 | -0.074 / -0.071 / -0.124 |
| phase margin, worst of 2 pF and 20 pF, deg | 65.4 / 63.3 / 69.5 | 61.1 / 58.6 / 66.2 |
| ratio_zp_shift_pct | 0.092 / 0.052 / 0.119 | 0.101 / 0.062 / 0.125 |
| ratio_zn_shift_pct | 0.059 / 0.072 / 0.063 | 0.060 / 0.072 / 0.063 |
| startup_us | 11.7 / 13.6 / 11.0 | 10.6 / 12.9 / 9.0 |
| idd_ua | 4.11 / 3.46 / 4.94 | 4.19 / 3.55 / 4.99 |
| powerdown_na | 0.07 / 0.02 / 6.4 | 0.06 / 0.02 / 4.4 |
| x_offset_mv sigma, 20 samples at typical | 1.72 mV | 2.94 mV |
| x_offset_mv sigma, 200 samples at typical | 2.08 mV | 2.75 mV |

The random offset misses the 1.72 mV that the cell must keep, so the second stage was not changed. Both columns have the old cascode bias (M19 at W=1, M19S at W=6). Note that the 20-sample figure of the previous cell is a favourable draw, and 200 samples give 2.08 mV for the same netlist.

## The circuit tried

The diode side no longer sits on N78. M9C drains into a new node N9, which carries three things:

- M5, a diode-connected pfet_01v8_lvt (W=2, L=8) with a 2 Mohm source resistor, so N9 sits one Vsg plus 0.1 V below VDD, as X3 sits one Vsg of M14 below VDD.
- A sink of 150 nA, a bulk-driven copy of MR (gate IBC, body Y, W=15, L=20) under a W=60, L=2 self-cascode. An identical sink pulls on X3.
- The gate of M6, a copy of M5 that sources the N9 difference current (about 50 nA) into X3.

The balance at X3 is then I(M10C) + I(M6) = I(sink), and I(M6) = I(sink) - I(M9C), so X3 still sees the difference of the two input currents. Every pair in the stage (M9C and M10C, the two sinks, M5 and M6) has both drains referred to VDD. N78, its mirror and its kick were removed. The sinks add 840 um² of gate on IBC, so the IBC kick grew to 42 by 42 um. N9 is clamped to VDD in power-down, and a 5 by 5 um MIM from N9 to X3 replaces a kick on N9.

## Findings along the way

- A sink reference copied from M9 with its gate on G34 failed on phase margin (52 deg at slow). G34 carries half the swing of D2 in the loop, so both sinks moved together, and X3 got the correction back only through the pole at N9. Sinks gated from IBC, which is quiet in the loop band, removed that path.
- With N9 held at X3 by an ideal controlled source (a scratch run of the cell), the shift fell to 0.01 to 0.03 mV. The rest of the candidate's shift comes from N9 moving about 10 mV more than X3 over the supply range, because the current in M14 follows 0.15 VDD / RX while the current in M5 is constant. Undegenerated sinks are about five times more sensitive to this than self-cascoded ones (0.33 mV of shift against 0.07 mV).
- The mirror pole at N9 also sets the phase margin, and a slow N9 helps it. A kick on N9 from KICKB does not work, because the settled N9 spans VDD - 0.43 V at fast to VDD - 0.73 V at slow, and every kick size tried (up to 24 by 24 um) made start-up slower at some corner (up to 30 us). The MIM from N9 to X3 makes N9 follow the kick of X3 at release and adds about 4 deg of margin.
- Sinks made of degenerated NMOS units on their own diode, fed from IBC through a PMOS mirror, gave 2.66 mV over 60 samples and a start-up of 19 us at slow.

## Where the random offset comes from

Each new pair adds about 1.5 mV, as these 200-sample runs at typical show (signoff sim, ccii bench, schematic, private copy):

| Variant | x_offset_mv sigma |
|---|---|
| candidate | 2.75 mV |
| M5 and M6 at four times the area (series and parallel copies) | 2.44 mV |
| sinks at four times the area | 2.41 mV |
| previous cell | 2.08 mV |

To get back to 2.08 mV, both pairs would need about ten times their area. That loads IBC and N9 and breaks the start-up budget with the kicks as they are. A pair of larger devices with a separate, faster start-up path for IBC and N9 is the next step if the supply row needs this cure.

## Supply bench

The effect on the whole oscillator, with and without this stage, is in "Supply row: what moves the period at 10 pF", section Conveyor offset and Z+ ratio.
