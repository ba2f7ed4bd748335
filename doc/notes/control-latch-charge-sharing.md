# Control: latch flipped by charge sharing in its PMOS stacks

## What failed

With the extracted conveyor the whole oscillator gave one false cycle at ss, 0 C, 1.2 V: the latch returned to the charge state 0.21 us after a reset, with LO low, so the supply bench read a three-period average of 4.71 us and a supply shift of 46% at the slow corner (signoff run of the whole oscillator, commit 6104d77). A run with Gear integration moved the same event to ff, 70 C, 1.2 V (3.58 us) and into the INL sweep at fast_rc_high.

## Cause

Each NOR of the latch had its feedback-gated PMOS at VDD and its input-gated PMOS at the output. After a reset, QB turns the upper device off while HI still holds the lower one off, so the node between them stays at VDD. When HI falls, the lower device connects that node to Q, which is low and held only by a 0.42 um pull-down. The charge raised Q far enough to flip QB. The set side had the same stack. A plain ngspice run of the slow deck with the latch nodes saved showed Q rising as HI fell, with the middle node above VDD before the edge.

## Fix

The two PMOS of each stack were swapped in place, so that the input-gated device sits at VDD and the feedback-gated one at the output. The middle node then charges only while the feedback device is off, and nothing reaches the low output when the input falls. The device sizes are unchanged, so the power-down leakage path still has the standard L=0.2 device off.

| Figure, extracted conveyor | before | after |
|---|---|---|
| supply shift at slow | 46.2% (false cycle) | 0.79% |
| supply shift at fast | 0.44% | 0.53% |
| period at slow, 1.2 V | 4.71 us (false cycle) | 6.85 us |
| INL at fast_rc_high | 0.21% | 0.18% |
| power-down current at fast | 7.55 nA | 7.54 nA |
| latch shift at typical | | 0.39 ns |

The after column is from `signoff sim signoff/pitcap.toml BENCH --corner NAME [--at vdd=1.2] --samples 0` (supply, osc, inl, powerdown and blocks benches). The before column is from the signoff run above.

## Later false cycle

The first whole run after the swap (`.ci/run` in a clean clone, commit e786f37) gave a false short cycle at typical and 2 pF in the INL sweep: 0.397 us, so the INL row read 10.8% of span there. It was not charge sharing: no stack node moved before the flip, and a shorter time step removed it. The note on the false latch flip from a long time step gives the runs and the fix in the bench fixture.
