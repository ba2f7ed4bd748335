# Conveyor: second stage chopped by the latch

## Design

The conveyor's second stage is an NMOS pair (M9, M10) into a PMOS mirror (M7, M8), and it is chopped by CHG. CHG reaches the cell as CHOP and is buffered there into CA and CB, so the switch gates do not load the latch.

| Part | In one state | In the other |
|---|---|---|
| gates of M9 and M10 | D1 and D2 | D2 and D1 |
| drains of M9 and M7 | NL | X3 |
| drains of M10 and M8 | X3 | NL |

D1 always reaches the diode side NL, so X3 carries the loop error with one sign in both states. The offsets of the pair, its tails and RT, and the mirror change sign with CHOP, and the loop sees each of them as +d in one ramp and -d in the next.

At L=14 the mirror devices have about the Vsg of M14 (their current per square is 0.70 uA against 0.54 uA for M14 at typical), so the diode node NL sits within about 27 mV of X3 at every corner and supply (+26, +13, -7 and +24 mV at ss 1.1 V 0 C, typical, fast and fast_rc_high, extracted). The stage then needs almost no input to hold X3. This removes the supply-dependent offset of the old second stage, whose diode node N78 was referred to VSS while X3 follows VDD: x_offset_shift_mv fell from 0.46 mV to -0.11 mV at typical. RT between the sources of M9 and M10 divides their gm by about 2.5 without a drop across it in balance, so the tails keep their headroom at ss, 1.1 V.

Every switch on D1, D2, NL and X3 is a transmission gate with a low-threshold NMOS. At ss, 1.1 V, 0 C those nodes sit near 0.4 to 0.5 V, where a standard NMOS and PMOS are both nearly off.

The first stage (pair, loads) is not chopped. The attempts below show why.

## What failed on the way

Each cut ran with `signoff sim signoff/pitcap.toml BENCH --corner C --samples 0` on a private state of the tree, on the schematic of the conveyor unless it says extracted.

**Chopper around the old second stage (attempt 1 at the whole-amplifier chopper).** The first cut followed the plan. The wells of M1 and M2 swapped between Y and XF, the M9 and M10 current sources swapped under their cascodes, and M7 and M8 swapped under theirs, so that X3 kept its node. The supply bench gave 2.02% at typical and 2.81% at slow, against 0.69% and about 1% without the chopper. A chopper cancels offsets, but the old second stage also needed an input to hold X3 away from N78, and X3 minus N78 runs from -126 mV at 1.1 V to +55 mV at 1.3 V at typical. That need sits after the demodulator, so D1 minus D2 had to turn over at every swap through the slow first stage, and the error of each turn has the same sign in both ramps. The plan's claim that this chopper also cancels the supply-dependent shift of the second stage does not hold, because that shift is a gain term and not an offset.

**Whole amplifier chopped with the new second stage (attempt 2).** The wells swapped and the second stage demodulated at NL and X3, so the loop error changed sign on D1 and D2 at every swap. The supply bench gave 0.33 to 0.36% at 10 pF, but at 2 pF the oscillator ran at 2.9 to 3.3 us instead of 1.63 us with X about 60 mV below Y, on the schematic and extracted alike. After each swap the slow first stage drove the wrong way until it had turned over, and with a half period of 0.7 us the loop never caught up.

**First-stage halves swapped at D1 and D2 (attempt 3).** M1 with M3 and M2 with M4 swapped between D1 and D2, so that the error kept its sign there. With the loads' bodies crossed, each load's n-well carried the first-stage output across the swap and turned D1 and D2 over anyway. With the bodies on their own sources, and with the mirror at the wrong density corrected, the schematic settled at 2 pF. Extracted, the wells of M1 and M2, which swap between Y and XF at every edge, acted with the 0.3 Mohm tap of Y as a switched-capacitor path. At 2 pF the loop took 20 to 40 us to settle, Y moved by up to 10 mV, and X sat 4 to 14 mV from Y, with a sign that followed the clock coupling of the wiring (12 fF from CB to D1 in one draw, 2.7 fF from CB to W2 in the next). A quarter-size pair (W=10, L=10) shortened the settling to about 35 us, still over the wake-up budget. This chopper is not in the cell, and the first stage's random offset remains.

**Mirror at the wrong current density.** With the mirror at W=1, L=10, X3 minus NL was -29 mV at typical. Every swap then moved the charge of the drain nodes from NL into X3 with one sign, and at 2 pF the period was 1.72 us and drifting. L=14 fixed it.

**Phase margin after extraction.** With the switches spread over two rows of the layout, the wiring on NL and the drain nodes took the extracted phase margin to 40 degrees. The second stage and its switches now sit in one row. Standard NMOS devices in the gate switches then still cost 18 degrees at ss, 1.1 V, and low-threshold ones restored it. The layout script also puts the chopper clocks on the tracks between VDD and VSS, because in alphabetical order CB ran beside D1 and coupled 12 fF into it. That cut the coupling to about 4 fF from CA to D1, with under 0.5 fF to D2, so a kick of about 4 fC per edge remains on D1. It changes sign at every edge and cancels to first order, and its effect on the period was not isolated.

## Offset in each chop state

The second stage's own offset is large, and the chopper carries it. On 20 dies at typical the ccii testbench gives X minus Y with sigma 3.1 mV in one chop state and 3.3 mV in the other, against 1.35 mV for their mean (`signoff sim signoff/pitcap.toml ccii --corner typical --samples 20`, extracted, commit 1b904c6). The first stage's gain is only about 1.6, and RT raises the share of the tails (W=1, L=2) and of the mirror (W=1, L=14) by the factor by which it cuts the pair's gm. X then moves by 2d at every swap, up to about 26 mV (14% of Y) on a die that a separate review ran at 2 pF, where the cancellation still held (supply shift 0.084% and INL 0.12% of span on that die). The plan expects only a few mV, so larger tails and mirror devices, or a smaller RT, are the next step, which would cost the phase margin and start-up figures of this cell a new pass. The supply yield record in the supply note is taken with the cell as it is.

The clock buffer's devices are at L=0.18, because with L=0.15 the off devices raised the macro's power-down current at fast from 12.9 to 16.6 nA. It is 11.1 nA now (powerdown testbench, fast).

## Supply shift at fast

The CI run of commit 3a215cc gives the supply row 0.814% at fast and 0.433% at fast_rc_high, with the period rising with VDD, against 0.131% at typical and 0.016% at slow. The supply testbench at fast (`signoff sim signoff/pitcap.toml supply --corner fast --samples 0`) gives these figures.

| Run | 1.1 / 1.2 / 1.3 V (us) | period_shift_pct |
|---|---|---|
| chopped, extracted (the tree) | 5.3557 / 5.3817 / 5.3996 | 0.814 |
| chopper held in one state, extracted (CHOP tied to VDD on a private copy) | 5.4083 / 5.4042 / 5.4020 | 0.117 |
| chopped, schematic (`--schematic`) | 5.3747 / 5.3750 / 5.3749 | 0.005 |
| chopped, schematic with 20 fF on each of Q7 to Q10 | 5.3792 / 5.3887 / 5.3916 | 0.230 |
| chopped, extracted, clock trunks moved outside VSS | 5.3507 / 5.3779 / 5.4001 | 0.917 |

The term comes from the extracted parasitics of the switched nodes, not from the circuit. About a third of it follows from the wiring capacitance of the drain nodes Q7 to Q10, which carry NL minus X3 into X3 at every swap, and that difference moves with VDD because M14's current follows the supply while the mirror's does not. Moving the clock trunks removed the one-sided coupling from CA to D1 but did not help, so that change was not kept. A mirror current that partly follows I(X), and drain switches placed beside their devices, are the next steps. The 1% row holds at every corner, but the 0.4% target of the chopped design is missed at fast and fast_rc_high (pending item supply_systematic_fast).
