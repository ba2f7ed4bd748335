# Period model

The model in `model/pitcap.py` predicts the settled period from block figures. Each ramp moves the sensor and the fixed capacitance on SENSE across the window between the two trip points, at the current that the conveyor delivers through its switch, and each decision delay stretches both ramps around it:

T = (C + Cp) ΔV / I+ + (C + Cp) ΔV / I- + td,hi (1 + I+/I-) + td,lo (1 + I-/I+)

With an ideal conveyor, exact taps and no delay this is (10/3) RX C. The currents follow Y, the X offset and RX through the Z ratios, vary linearly over the window (finite output resistance), lose or gain the sensor's leakage, and carry the conveyor's response to the switching. The window is the taps plus the comparator offsets, narrowed on the capacitor by the drop of both currents across the sensor's series resistance. The jitter is an estimate from the .noise density of the two output currents alone, with the function of the jitter bench.

## Block figures

The command bench `model` (`model/bench.py`) simulates its blocks through the sign-off's header and netlist at each corner, with the drawn conveyor extracted, and then the whole oscillator at 10 pF in the same run. No result passes between benches.

| Deck | Blocks | Figures |
|---|---|---|
| model_conveyor.sp | bias, divider, conveyor, RX, steer | Y, VL, VH, X offset, RX, current into SENSE at VL and VH in each switch state, output noise |
| model_sense.sp | whole macro, SENSE held, latch discharging | fixed capacitance on SENSE (AC at 1 MHz) |
| model_comparator.sp | bias, divider, both comparators | trip offsets (DC sweeps), delays on the loop's ramps |
| model_switching.sp | bias, divider, conveyor, RX, steer | charge delivered per ramp while SENSE follows the loop's swing and the switches turn |

The comparator delays are timed from the moment the ramp passes its tap's value before the ramp started, so the preamplifier's kick on the tap counts as delay, as it does in the loop. The model turns them into delays from each trip point with the offsets and the ramp slopes, so that an offset is counted once, in the window.

## First cut, 2.5% short

With the DC figures alone the model gave 5.984 us at typical against 6.140 us for the oscillator, 2.54% short (`signoff sim signoff/pitcap.toml model --corner typical --samples 0` on a first cut of the bench that was not committed). A plain ngspice run of the conveyor deck with the switches toggled and SENSE held through 1 kohm showed the cause. Each turn of the switches kicks X3 through the Z outputs, X steps by about 6 mV, and the conveyor loop takes several microseconds to recover, longer than one ramp. Averaged over a ramp, the charging current was 4.4% under its DC value and the discharging current 1.9% over it. The switches also trade about 20 to 40 fC with SENSE at each turn.

The fix is the switching deck. It drives SENSE through 1 kohm along a triangle between the swing that the DC figures predict, toggles the switches at its turns with 1 ns edges, runs eight cycles so that the slow recovery repeats, and integrates the current into SENSE over the last one. The ratio of that average to the DC current along the same swing scales each ramp's current in the model.

## Result

`signoff sim signoff/pitcap.toml model --corner NAME --samples 0`, drawn conveyor extracted, other blocks schematic, commit 4ebe479:

| Corner | model | oscillator | error |
|---|---|---|---|
| typical | 6.061 us | 6.140 us | 1.29% |
| slow | 6.763 us | 6.849 us | 1.25% |
| fast | 5.379 us | 5.400 us | 0.39% |
| fast_rc_high | 7.151 us | 7.271 us | 1.65% |

The model row of the specification (2%) is met at every corner. The CI run of commit ab9ce61, in a clean clone, gave 1.34, 1.22, 0.41 and 1.67% at the same corners, after the change that takes each comparator offset out of its delay. The model still falls short everywhere. It leaves out the top-level wire estimates on ZP and ZN, the charge that each comparator's input takes from SENSE at its decision, and the latch and switch-driver delays.

Untrimmed error terms at typical, each alone on ideal blocks, in % of the ideal 5.540 us:

| Term | % |
|---|---|
| decision delays | +6.63 |
| fixed capacitance on SENSE (0.196 pF) | +1.96 |
| conveyor response to switching | +1.33 |
| sensor series resistance (1 kohm) | -0.72 |
| Z ratios | +0.14 |
| conveyor offset | +0.05 |
| taps, comparator offsets, output resistance, leakage | under 0.01 each |

The jitter estimate is 995 ppm rms at typical, from the output currents alone.

## Sweeps

These runs are outside CI. Each is a make target.

`make model-inl` runs the model bench at typical and then `model/sweep.py`, which repeats the comparator and switching decks at every capacitance from 2 to 20 pF in 1 pF steps. The endpoint INL over the 19 points is 0.20% of span and the gain 0.552 us/pF (commit 4ebe479 with the decks of this note). The inl bench gives 0.31% over its seven points with the transistors (note on the false latch flip). The lower comparator's delay alternates by about 1 ns between odd and even capacitances, which is the 2 ns time step of the comparator deck.

`make model-temperature` runs the model bench at typical at 0, 35 and 70 C:

| Temperature | model | oscillator | error |
|---|---|---|---|
| 0 C | 5.991 us | 6.067 us | 1.26% |
| 35 C | 6.084 us | 6.165 us | 1.31% |
| 70 C | 6.200 us | 6.283 us | 1.32% |

The period rises 3.6% from 0 to 70 C, about 510 ppm/K, and the model follows it within 0.06%.

`make model-mismatch` runs the model bench on 10 mismatch samples at typical (configuration `sweeps/model.toml`). Each deck is its own ngspice run and the kit draws mismatch device by device in netlist order, so the block decks and the oscillator of one sample are different dies. Only the two spreads compare, sample by sample errors do not.

| Figure, 10 samples at typical | model | oscillator |
|---|---|---|
| period | 5.826 to 6.346 us | 5.983 to 6.435 us |
| sigma/mean | 3.3% | 2.3% |

The model's spread is wider. Its largest terms are the Z ratios (2.9% sigma on the period), the comparator offsets (2.0%) and the conveyor offset (1.4%). With 10 samples each sigma is known to about a fifth, so the gap is more than sampling, and its cause is not located. An earlier run that counted each comparator offset twice, once in the window and once in the delay timed from the tap, gave 4.8% (the model now subtracts the offset from that delay).
