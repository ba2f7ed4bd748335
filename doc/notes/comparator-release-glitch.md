# Comparator: output glitch at power-down release

## Failure

In the whole oscillator at typical (wakeup testbench, signoff sim, schematic), PD was released at 5.005 us with SENSE at 0 V and the divider taps rising from VSS. HI went high at 5.0175 us and stayed high until 5.136 us, although SENSE was far below VH. LO went high at 5.022 us, fell at 5.066 us and rose again near 5.39 us. The HI pulse reset the latch, so OUT gave a false first edge a few ns after release.

## Cause

In power-down C, C1 and D are clamped to VSS. C low is the state for INP above INN, so XN3 is off when the clamps let go. For the first few hundred ns VBN and the taps are still rising and the tail is starved, so nothing holds D, which floats up through the leakage of XQ and switches the buffer. Both comparators start from this state, so both outputs pulsed whatever their inputs did.

## Fix

A hold node now keeps D low after release. HOLD is charged to VDD through a pfet_01v8 gated by PDB, carries a 50 fF MIM capacitor, and is discharged by one bias unit (W=1 L=2 on VBN, 50 nA). While HOLD is high, XHD2 holds D low. The hold ends about 1 us after release, and only once the tail has current, because the same bias sets both. In operation HOLD sits at VSS and the unit carries no current.

A scratch release testbench (bias and divider cells, PD and PDB through 1 kohm with 10 ns edges, upper INP and lower INN at 0 V, schematic) gives a largest HI of under 20 uV at tt, ss and ff, and LO rises exactly once, 0.9 to 1.0 us after release. The comparator testbench now contains this case and prints the time that each output spends wrongly high after release (`release_hi_glitch_ns`, `release_lo_glitch_ns`, 0 when clean) and the time from release to the final rise of LO (`release_lo_valid_ns`).
