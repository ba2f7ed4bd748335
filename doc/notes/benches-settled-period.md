# Benches: settled period taken too early

## Failure

The first osc, supply and inl decks took the period between the third and fourth rising edges of OUT after power-down release. With the conveyor's first cut, which settled about 23 us after release, the inl bench at typical found no fourth edge at 2 pF within its run and gave no figure. Later, while the comparators still pulsed at release, the extra edges moved the third and fourth edges onto the first real period, and the supply bench at typical read 1.45% instead of about 0.5% (signoff sim, schematic).

## Cause

Counting edges from release ties the measured period to the start-up, which is neither settled nor fixed while the blocks change. One period in these runs also moves by up to 5 ns from cycle to cycle, about 0.08% at 10 pF.

## Fix

The osc and supply decks now average three periods from the first rising edge after 35 us, and run for 70 us. The inl deck waits 30 us plus 1.3 us per pF before it takes one period, and sets its run length from the capacitance. A start-up fault now shows in the wakeup bench, whose rows are about start-up, rather than in the settled figures.
