# Jitter: split by noise source

The period at 10 pF is two ramps of Q = C (VH - VL), about 3 pC, charged by Z+ and discharged by Z-, each ended by a comparator trip. Noise reaches the period in two ways. A noise current on a ramp changes the charge that the ramp delivers in its time, and a noise voltage at a trip moves the level where the ramp turns. The jitter row of the specification asks for 100 ppm rms. The shot-noise floor of the ramp current, full shot noise 2qI on each ramp, is sqrt(q / 2Q), 164 ppm at typical.

A source inside a chopper driven by the latch reaches both ramp currents with a sign that turns on every edge of CHG, so its slow noise cancels between the two ramps of a period. The conveyor in the tree chops only its second stage (note on the conveyor chopper). The first table below was made on the previous conveyor, with the chopped column computed as if the pair, the loads and the second stage were all inside the chopper. The section after it gives the split of the conveyor in the tree.

## Result

All figures below come from `make jitter-sources` on commit 3c1427d, which runs `signoff sim signoff/pitcap.toml jitter_sources --corner typical --samples 0 --out build/jitter-sources`, and from the same bench at slow and fast (`--corner slow` and `--corner fast`, own `--out` folders, same commit). The conveyor is its Magic extraction (capacitance only), and the bias block, divider, RX and comparators are schematics. They are estimates from `.noise` at one operating point, since ngspice has no periodic noise analysis. Every figure is rms jitter of one period in ppm of 2Q/I, the period without the comparator delays, as in the jitter row's own figure.

| Source group | Typical, unchopped | Typical, chopped | Slow, unchopped | Slow, chopped | Fast, unchopped | Fast, chopped |
|---|---|---|---|---|---|---|
| conveyor pair (M1, M2, MR) | 638 | 439 | 635 | 457 | 656 | 407 |
| loads (M3, M4, RS3, RS4, R1, R2) | 316 | 212 | 299 | 210 | 351 | 211 |
| second stage (M7 to M12, cascodes and resistors) | 728 | 547 | 694 | 552 | 821 | 541 |
| output mirrors and replicas (M14 to M30, RB, cascode bias) | 249 | 249 | 259 | 259 | 241 | 241 |
| RX | 79 | 79 | 84 | 84 | 74 | 74 |
| bias block and divider tap Y | 281 | 281 | 313 | 313 | 257 | 257 |
| start-up aid, clamps, dummies, wells and bench | 72 | 72 | 78 | 78 | 66 | 66 |
| divider taps VL and VH, at the comparators | 769 | 769 | 528 | 528 | 278 | 278 |
| comparators | 924 | 924 | 628 | 628 | 568 | 568 |
| total | 1623 | 1461 | 1351 | 1187 | 1327 | 1018 |
| shot-noise floor of the ramp current | 164 | 164 | 171 | 171 | 157 | 157 |

The ramp-current groups alone (the first seven rows) give 1091 ppm unchopped and 830 ppm chopped at typical. The jitter row's own method, which counts the two output currents as uncorrelated ramps, gives 970 ppm on this bench's spectra at typical (976 slow, 995 fast). The extra 12% comes from slow noise that both ramps share, which that method counts as independent. The two trip groups add 1202 ppm at typical, and the row's figure of 882 to 982 ppm leaves them out.

Note that a group whose devices are all outside the chopper has the same figure in both columns.

## With the second stage chopped

`make jitter-sources` on commit c06ac63 (conveyor extracted, other blocks schematic, typical), where only M7 to M10, their tails and RT sit inside the chopper:

| Source group | Unchopped (ppm) | Chopped (ppm) | Full shot noise of its current (ppm) |
|---|---|---|---|
| conveyor pair (M1, M2, MR) | 619 | 619 | 120 |
| loads (M3, M4, RS3, RS4, R1, R2) | 314 | 314 | 98 |
| second stage (M7 to M12, tails, RT) | 694 | 461 | 111 |
| output mirrors and replicas | 255 | 255 | 503 |
| RX | 79 | 79 | 163 |
| bias block and divider tap Y | 114 | 114 | 134 |
| start-up aid, clamps, chopper switches, dummies, wells | 48 | 48 | 78 |
| divider taps VL and VH, at the comparators | 770 | 770 | |
| comparators | 924 | 924 | |
| total | 1581 | 1493 | 164 |

The tails of the new second stage (M9 and M10's VBN units) are its largest sources, mostly 1/f noise, and the chopper removes about half of them. The pair and the loads are outside the chopper in this cell and keep their full figure. RX and the output branches together still give about 270 ppm, above the 100 ppm row, and they carry the ramp current, so neither a chopper nor a filter removes them.

## Method

The testbench `benches/jitter_sources.sp` holds the bias block, the divider, the conveyor with its well junctions, RX and both comparators on the real taps, with the top level's tap wire loads. Z+ and Z- are held at 0.625 VDD through noiseless 10 kohm loads. Each comparator's sensor input is set to its trip by bisection, so that its decision node D sits at VDD/2, and is driven through the sensor's 1 kohm. Five `.noise` runs from 1 Hz to 100 MHz at 20 points a decade save every noise generator of every device: V(ZP), V(ZN), V(ZP,ZN), and D of each comparator against its sensor input. The script `benches/jitter_sources.py` reads them, maps the extracted conveyor's devices to the schematic by their nets, and sums each group. On the ramps every device counts in the group of its schematic name, and the wells and the bench's own elements count with the start-up aid. At the trips the divider's units form the taps row, and every other device (the comparators, the bias on their tails, the sensor's 1 kohm) the comparators row.

For a ramp-current source with densities Sp and Sn on the two ramp currents and in-phase cross density X (from the V(ZP,ZN) run, since Z- sinks its current), the charge variance is the integral of

    W(f) (Sp + Sn + 2 s X cos(2 pi f tau)),  W(f) = (sin(pi f tau) / (pi f))^2,  tau = Q / I

with s = +1 unchopped and s = -1 for a source inside the chopper in the chopped column. The period error is that charge over 2Q. For white noise the cross term integrates to zero, so the chopper moves only noise that is correlated over about one ramp. The quadrature part of X is not in the `.noise` data. Its largest possible effect is 0.7% of a total at typical (1.1% slow, 1.3% fast), because the conveyor's response to its own noise is in phase at both outputs up to about 300 kHz.

A comparator's input-referred density is its D noise over its gain at 1 Hz, so it includes the roll-off and any peaking of its own response. A trip error e at the upper tap moves the ramp that ends there and the one that starts there alike, and a trip error at the lower tap turns both ramps of the period. The period error is therefore (eH(n) + eH(n+1) - 2 eL(n)) / slope, and the variance weighs the lower density by 4 and the upper density by 2 + 2 cos(2 pi f T).

The integrals start at 10 Hz, as the jitter row does. Starting at 1 Hz adds 3 ppm to the unchopped total and 1 ppm to the chopped one. The ramp window has a noise bandwidth of 1/(2 tau), 181 kHz at typical, and the conveyor's response to its own noise falls from about 100 kHz (the loop's unity gain is near 100 kHz). The comparators' noise bandwidths at typical are 1.65 MHz (lower) and 12.8 MHz (upper).

What is left out:

- the chopper's own switches and the residue of each swap, which are not built yet
- the steer switches, the latch, the output buffer and the sensor's leakage
- noise of the supply and of the IB source, which are ideal
- the change of every operating point along the ramp, since `.noise` runs with Z at mid-window and the comparators at their trips
- the comparators outside their small-signal range, between the trip and the latch
- correlation between the two paths of one source, such as a divider unit that reaches the period through Y and through VL and VH, or the bias through the conveyor and through the comparator tails, which are added as if independent
- noise below 10 Hz and above 100 MHz

## Against the shot-noise floor

The reference for a device is the jitter that full shot noise of its own current would give if it reached both ramp currents one for one, 164 ppm times the square root of its current over 1.08 uA. A device that feeds one ramp only has 1/sqrt(2) of that as its own reference. A resistor's thermal noise is sqrt(2 UT / V) of the shot noise of its current in rms, where V is its drop. These are typical figures from the same run. `make jitter-sources` prints the twelve largest devices after the group table.

| Device | Current (nA) | Reference (ppm) | White part (ppm) | 1/f part (ppm) | Chopped (ppm) |
|---|---|---|---|---|---|
| M1 | 195 | 69 | 431 | 93 | 291 |
| M2 | 195 | 69 | 437 | 94 | 310 |
| MR | 191 | 69 | 110 | 12 | 110 |
| M3 | 195 | 69 | 39 | 11 | 26 |
| RS3 | 195 | 69 | 142 | 0 | 96 |
| R1 | 0 | | 168 | 0 | 112 |
| RS9 | 99 | 50 | 271 | 0 | 198 |
| RS7 | 99 | 50 | 339 | 0 | 250 |
| M7 | 99 | 50 | 192 | 153 | 150 |
| M14 | 1100 | 165 | 96 | 49 | 108 |
| M21 | 1104 | 165 | 76 | 27 | 81 |
| M28 | 1079 | 163 | 129 | 32 | 133 |
| RX | 1081 | 163 | 79 | 0 | 79 |
| XCOPY1 (bias) | 48 | 34 | 104 | 87 | 136 |

The conveyor pair is above the floor because it is bulk-driven, not because of 1/f noise. Inside the conveyor a noise current reaches the ramp current multiplied by about 1/(G RX), where G is the transconductance from Y to the node where that current enters. For M1 and M2 G is the body transconductance of a 195 nA device, about a quarter of its gate transconductance, while 1/RX is 6 uS, so their white noise reaches the ramp about six times larger than their own shot noise would. X sits at only 0.15 VDD, so a noise voltage at the conveyor's input must stay under sqrt(2qI) RX, about 98 nV/rtHz, to be below the floor. The chopper cuts the pair by 31%: the 1/f part, and the part of the white noise that the conveyor's 100 kHz response correlates over a ramp. MR is outside the chopper, and reaches the output as a common-mode signal of the pair.

The loads are above the floor because of their resistors. RS3 and RS4 drop 0.195 V, so their thermal noise is 0.51 of their shot noise, and the degeneration leaves M3 and M4 themselves under their reference. R1 and R2 carry no current and still give 168 ppm each. Both reach the ramp through the same small body transconductance as the pair.

The second stage is above the floor because of its degeneration resistors and the little gain ahead of it. RS7 and RS8 drop 0.1 V and RS9 and RS10 0.2 V, so each is quieter than the shot noise of its 99 nA branch. Each still reaches the ramp about 5 to 7 times above its own reference, which shows how little gain the first stage adds ahead of them. M7 and M8 add 1/f noise (155 ppm each), which the chopper removes. The second stage then falls from 728 to 547 ppm.

The output mirrors and replicas sit below full shot noise of the ramp current. M21 and M24 are near half of their reference, and M28 and M29 in the Z- mirror near 0.8, so the discharge ramp carries three such devices (M24 and both mirror devices) against one on the charge ramp. RX is 0.48 of the floor, close to sqrt(2 UT / V), 0.53, for its 0.18 V. Both groups are outside the chopper.

The bias block is above the shot noise of its own currents by the 1:2 mirror into IBC and by 1/f noise (153 ppm of 281). It reaches the ramp as a common-mode signal of the pair, which the chopper does not turn. The start-up aid's 72 ppm is mostly RAX (8 Mohm on X3). Its switch is off, so its noise reaches X3 only through the capacitance of the resistor and of the switch node AX.

The divider taps are not a current source. VL sees about 0.6 Mohm and VH 0.45 Mohm, and their thermal noise passes the comparators' bandwidth. The comparators' own noise is mostly the input pairs XP1 and XP2. At typical the upper comparator's gain from SENSE rises about five times near 1 to 2 MHz, and a plain ngspice run of the typical run's own deck with the noise output moved to the preamplifier (PA to PB) shows the same rise, so it sits at the input stage, where the VH tap drives one gate of the pair. The rise is absent at slow and fast (upper comparator 150 and 87 uV rms against 409 uV at typical), and it was not traced further. Both trip groups are outside the chopper. Their 1/f part is 216 ppm of 924 for the comparators and none for the taps.

## Conclusion

The 100 ppm row stays out of reach in this architecture with the chopper. On the previous conveyor, with the whole amplifier counted as chopped, the total is 1461 ppm at typical, 1187 ppm at slow and 1018 ppm at fast. The conveyor in the tree, with only its second stage chopped, gives 1493 ppm at typical. The factors below come from the first table.

RX and the output branches alone give 262 ppm at typical (272 slow, 252 fast), and neither the chopper nor a filter can remove them, because they carry the ramp current. Both already sit below full shot noise of that current. RX's thermal noise is set by its drop of 0.15 VDD and the window of 0.25 VDD, which the specification fixes, and it takes 79 ppm of the 100. The output branches would have to fall from 249 to 61 ppm even if every other group vanished, 16 times less white noise in power. Z+ has about 0.2 V of headroom at 1.1 V, so neither a larger overdrive nor a degeneration resistor can give that. The best figure in this architecture is therefore about 260 ppm at typical, and only if every other group became negligible.

To reach 100 ppm, every source other than RX must stay within 61 ppm together. Shared equally among the other eight groups that is about 22 ppm each, so the groups would have to fall by these factors (typical, chopped).

| Source group | Chopped (ppm) | Factor to 22 ppm |
|---|---|---|
| comparators | 924 | 43 |
| divider taps VL and VH | 769 | 36 |
| second stage | 547 | 25 |
| conveyor pair | 439 | 20 |
| bias block and divider tap Y | 281 | 13 |
| output mirrors and replicas | 249 | 11 |
| loads | 212 | 10 |
| start-up aid, clamps, dummies, wells and bench | 72 | 3 |

Within the present estimate, the largest items are the comparators and the divider taps, which the jitter row's figure leaves out. A filter capacitor on VL and VH, and a comparator input stage that does not peak, would cut them without a change of architecture, but any tap capacitance also slows the taps at release. None of this was run.
