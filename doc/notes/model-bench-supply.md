# Model bench: block decks run at 1.2 V at every corner

## What failed

The model bench simulates its block decks and the whole oscillator at 1.2 V at every corner, while the model is given the corner's supply. At slow (1.1 V) the bench's oscillator gave osc_period_us = 6.8486 us, which is the supply bench's period at 1.2 V at slow (period_1v2_us), not its period at 1.1 V (6.8836 us). At fast_rc_high (1.3 V) it gave 7.27064 us, again the supply bench's period at 1.2 V, against 7.23999 us at 1.3 V. The conveyor deck gave model_y_v = 0.1796 V at both corners, 0.15 of 1.2 V. These figures come from `signoff sim signoff/pitcap.toml model --corner slow --samples 0` and `--corner fast_rc_high` on commit ea050a8, and from the supply bench at the same corners, with the extracted conveyor.

So the model row is judged at the process, temperature and passives of each corner, but at 1.2 V at slow, fast and fast_rc_high.

## Cause

The sign-off writes a plain deck's corner parameters both before and after the deck, so the corner's `vdd` overrides the deck's own `.param vdd=1.2`. A command bench includes `$SIGNOFF_HEADER` at the top of its own decks, and `model/bench.py` copies each deck's `.param vdd=1.2` after that include. ngspice keeps the last value of a parameter, so every model deck runs at 1.2 V.

## Fix

Not made here, because it changes the model row's figures at three corners and needs its own runs. Passing the corner's supply to every deck through the `params` argument of `deck()` in `model/bench.py` replaces each deck's `vdd` value, since each of the five decks sets `vdd` on one `.param` line.
