# Whole oscillator with the drawn conveyor: slow start, and a latch flip from trapezoidal ringing

## What failed

The first `signoff run` of the whole oscillator with the extracted conveyor (commit 6104d77, a clean clone, the other blocks schematic) missed two rows at the slow corner, both of which the schematic met:

| Row | Schematic (signoff sim) | Extracted conveyor (signoff run) | Limit |
|---|---|---|---|
| first edge at slow | 18.67 us | 22.05 us | 20 us |
| first edge at typical | 12.65 us | 16.25 us | 20 us |
| supply shift at slow | 0.98% | 46.2% | 1% |

## Latch flip at ss, 0 C, 1.2 V

The supply figure was not a period shift. At ss, 0 C, 1.2 V the osc bench (`signoff sim signoff/pitcap.toml osc --corner slow --at vdd=1.2 --samples 0`, extracted conveyor) showed OUT high from 41.62 to 41.83 us, low to 42.07 us and then a normal cycle, so the average over three rising edges read 4.71 us. A plain ngspice run of the same deck with the latch nodes saved showed Q rising and QB falling at 41.83 us, as HI fell, while LO stayed low. No input set the latch. The latch's note on charge sharing gives the cause and the fix, which is in the control block.

With Gear integration in place of trapezoidal the flip left this point, but the same CI run then gave a false 3.58 us period at ff, 70 C, 1.2 V and a failed INL sweep at fast_rc_high. Gear was therefore not kept.

## Slow start

The conveyor's extraction adds 3.2 pF of wiring capacitance (conveyor sign-off, figure ccii.wiring_fF), much of it on the long metal3 and metal4 tracks of the slow bias nodes. The start-up was already slow on the schematic at this corner (17 us to settle X within 1%), and the first edge is now 3.4 us later.

The extracted resistors use the kit's res_high_po_0p35 model. A plain ngspice run of 100 um of each at tt gives 100.46 kohm for both, so the model change is not a cause.

## Which wiring slows the start

Plain ngspice runs of the sign-off's wakeup deck at slow (its run.sp and cells.spice, 10 pF, 32 us) took the extracted conveyor's wiring capacitors off one group of nets at a time:

| Wiring removed | first edge |
|---|---|
| none | 22.06 us |
| all | 18.19 us |
| IBC | 21.62 us |
| G34 | 21.79 us |
| D1 and D2 | 21.80 us |
| Y, X and XF | 21.63 us |
| VC, U, T, KICK and KICKB | 22.92 us |
| N78, NAB and X3 | 17.60 us |
| N78 only | 19.78 us |
| X3 only | 19.51 us |
| NAB only | 21.45 us |

About 150 fF of wiring each on N78 and X3 does most of it. Their kick caps, 10 and 12 um on the schematic, were sized against the schematic's loads, and the wiring shrinks each kick by its capacitive divider, so X3 waits near 0.70 V at 1.1 V (final 0.39 V) for about 6 us.

## Fix

The N78 and X3 kick caps went to 14 by 14 um, in the cell and in the layout. A grid on the same extracted deck, with the caps changed in the extraction, gave:

| N78 / X3 kick | first edge slow | first edge slow_rc_low | fast_rc_high: X peak, second-period error |
|---|---|---|---|
| 10 / 12 um | 22.06 us | 22.35 us | 106%, 0.108% |
| 12 / 14 um | 19.91 us | | 137%, 0.013% |
| 14 / 14 um | 18.03 us | 19.26 us | 163%, 0.018% |
| 14 / 15 um | 16.72 us | 18.47 us | 192%, 0.368% |
| 16 / 14 um | 14.87 us | 17.15 us | 196%, 0.595% |
| 12 / 16 um | 17.77 us | | 197%, 0.576% |

14 and 14 um take the middle: each step past it buys the slow corner about 1.3 us and costs the fast crossing with slow passives a factor of 20 in second-period error. The kick is still sized open loop (pending item startup_open_loop).

## Status

With the caps redrawn and the conveyor re-extracted (`make layout`; the conveyor sign-off passes with zero DRC errors and an LVS match), `signoff sim signoff/pitcap.toml wakeup --corner NAME --samples 0` gives:

| Corner | first edge | second-period error |
|---|---|---|
| typical | 9.92 us | 0.0005% |
| slow | 17.86 us | 0.071% |
| fast | 6.36 us | 0.051% |
| fast_rc_high | 8.19 us | 0.048% |

The loop's phase margin at ss, 0 C, 1.3 V rose from 58.5 to 61.2 degrees (loop bench), because X3 carries the larger kick cap as load. The supply row reads 0.85% at slow and 0.93% at fast_rc_high (supply bench, with the reltol change of the note on the false latch flip).
