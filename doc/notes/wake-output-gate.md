# Output gate: runt first pulse

## Failure

OUT was QB AND READY, and READY is asynchronous to the latch. Wherever READY rose, it cut the first pulse: a 116 ns pulse out of a 771 ns half period at fast, 2 pF, after a 100 ns power-down, and a 3 ns pulse reaching only 0.93 V at typical and 10.93 pF (design review cases T1 and V4). A counter can count such a pulse once, twice or never.

## Cause

An enable that changes while QB is high starts or ends an OUT pulse in the middle of a half period.

## Fix

The control block latches READY into EN only while QB is low, as a latch-based clock gate does, and OUT = QB AND EN. Every OUT pulse is then a whole half period of the latch. The gate testbench drives the control block alone with READY rising at nine phases of the latch cycle, from 0.5 us before to 1 us after a rising edge of QB, and gives a narrowest first pulse of 100% of the half period at typical (`signoff sim signoff/pitcap.toml gate --corner typical`, schematic). The planted fault control_gate_wrong_phase, which takes the enable while QB is high, gives 0.97% there and is caught by the row gate_narrowest_pulse.
