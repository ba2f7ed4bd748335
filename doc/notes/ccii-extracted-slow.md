# Whole oscillator with the drawn conveyor: slow start and an extra pulse

## What failed

The first `signoff run` of the whole oscillator with the extracted conveyor (commit 6104d77, a clean clone, the other blocks schematic) missed two rows at the slow corner, both of which the schematic met:

| Row | Schematic (signoff sim) | Extracted conveyor (signoff run) | Limit |
|---|---|---|---|
| first edge at slow | 18.67 us | 22.05 us | 20 us |
| first edge at typical | 12.65 us | 16.25 us | 20 us |
| supply shift at slow | 0.98% | 46.2% | 1% |

## What was seen

The supply figure is not a real period shift. At ss, 0 C, 1.2 V the osc bench (`signoff sim signoff/pitcap.toml osc --corner slow --at vdd=1.2 --samples 0`, extracted conveyor) shows OUT high from 41.62 to 41.83 us, low to 42.07 us and then a normal cycle, so the average over three rising edges reads 4.71 us. At 1.1 and 1.3 V the periods are 6.88 and 6.82 us, 0.9% apart. The extra pulse comes about 20 us after the first edge, and the schematic gives none.

The conveyor's extraction adds 3.2 pF of wiring capacitance (conveyor sign-off, figure ccii.wiring_fF), much of it on the long metal3 and metal4 tracks of the slow bias nodes. The start-up was already slow on the schematic at this corner (17 us to settle X within 1%), so 3.4 us more of first edge follows from slower settling.

The extracted resistors use the kit's res_high_po_0p35 model. A plain ngspice run of 100 um of each at tt gives 100.46 kohm for both, so the model change is not a cause.

## Status

Not mended. Both rows stand in the pending list with these figures. The cause of the extra pulse has not been located. The next runs are the wakeup and osc benches at slow with the conveyor's inner nodes probed, to find which block fires, and a start-up that does not depend on the wiring of the slow nodes (conveyor start-up crossing note).
