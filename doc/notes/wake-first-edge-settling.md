# Wake-up: first edge at 10 pF against the conveyor's settling at 2 pF

## Failure

With the RC wake timer alone and OUT gated to start at the first rising edge of the latch after READY, no timer length met both wake-up rows at the slow corner. In start-up runs of the whole oscillator (plain ngspice decks built from the wakeup testbench, extracted conveyor, PD released at 1 us), the 2 pF second full period was 1.39% off for READY between 12.5 and 14 us after release and 0.36% from 14.5 us on. At 10 pF the first charge ramp from 0 V reached VH, and OUT could first rise, 13.66 us after release, and the next chance came at 20.65 us. The wakeup testbench at slow with a 15.4 us timer gave a first edge of 21.38 us at 10 pF (`signoff sim signoff/pitcap.toml wakeup --corner slow --samples 0`). The old timer of one 50 nA unit on 0.8 pF of MIM met the rows only while the n+ well diodes slowed the conveyor's start (design review case T2).

## Cause

The conveyor settles slowly. Its loop crosses unity near 80 kHz, and after the start-up aid ends X overshoots by about 50% some 5 us after release and rings back over the next 6 to 10 us. A 1 mV step on Y in the conveyor testbench at typical reached 113% at 6 us and settled within 1% only after 10 to 12 us (plain ngspice, schematic conveyor). Over the four corners and five crossings the 2 pF second period needed READY 10 to 14.5 us after release. At 10 pF the first ramp starts at release and reaches VH 8 to 14 us later, so the timer had to end before that edge at one corner and after the settling at the other.

Three changes to the aid's pulls were simulated at the nine corners and crossings with the extracted conveyor. The X3 pull at 4 Mohm instead of 8 Mohm moved the start by about 1 us and raised the ringing at fast_rc_high to 2% of period for 3 us. The X3 pull at 16 Mohm, and the G34 pull at 8 Mohm with it, left tails of 1.3 to 2.2% at fast_rc_high until about 16.5 us. None widened the window.

## Fix

SENSE is now held at VSS after release by a stacked switch in the steer block, for a hold of about 0.53 of the wake timer, while Z+ runs into the switch. The hold does not wait for the conveyor to settle: at 2 pF an OUT armed at the end of the hold gave first periods 2.7% and 1.8% off at slow (review case K2), so the timer still hides the settling. At 10 pF the first ramp, and so the first edge, then comes after the timer ends, while at 2 pF the loop runs from the end of the hold and OUT starts at the first rising edge after the timer. The hold and the timer are two RCs of the same devices, so their ratio holds at every corner. The sizes (timer 12.4 us and hold 6.6 us after the stretch, at typical) came from the window that each corner and crossing leaves between the two limits. Results of the wakeup testbench with these sizes are in the crossings note.

## Open case: sensors between 6 and 8 pF

For a sensor whose first ramp after the hold reaches the upper tap just before READY, the gate waits a whole period (design review case K1). The wakeup testbench (`signoff sim signoff/pitcap.toml wakeup --corner NAME --samples 0 --at csense=C`, extracted conveyor, on the tree of commit ae10b29) gave first edges of 17.89, 19.41, 20.92, 21.68 and 16.77 us at slow for 5, 6, 7, 7.5 and 8 pF, and 18.94, 20.23 and 16.09 us at fast_rc_high for 5.5, 6.3 and 7 pF. The worst first edge there is READY plus the period at the crossover capacitance. Moving the crossover down to about 6 pF needs READY near 14.6 us at slow, a timer about 9% shorter with a slightly longer hold. The start-up windows above put the 2 pF second period at about 1.2% at ff, 1.1 V, 70 C and 1.5% at ss, 1.1 V, 0 C with res low for that timer, because the RC timer is shortest with low-resistance poly while the conveyor's settling does not follow the resistor corner. A faster-settling conveyor, or an arming rule that uses the latch's own period, would close the case. It stands in the pending list as first_edge_mid_range.
