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

## Status

After the latch fix, with the extracted conveyor, the slow corner gives a supply shift of 0.79% and a first edge of 22.05 us, from `signoff sim signoff/pitcap.toml supply` and `wakeup --corner slow --samples 0`. The first-edge row stays in the pending list. The IBC kick cannot be raised for the slow corner, because 30 um already fails the fast crossing with slow passives (conveyor start-up crossing note). A start-up aid that follows the bias it helps, and shorter wiring on the slow nodes, are the next steps.
