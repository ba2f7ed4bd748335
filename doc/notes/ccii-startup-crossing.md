# Conveyor: wake-up overshoot at fast transistors with slow passives

## What failed

At the project corner fast_rc_high (ff, 1.3 V, 70 C, res and cap high) and 10 pF, X rose to about 0.52 V after power-down release against Y = 0.19 V, stayed there for about 5 us, fell to about 20 mV and settled only about 20 us after release. The wakeup bench gave a first edge 2.90 us after release and a second full period of 12.01 us against a settled 7.19 us, a 67.1% error (signoff sim, wakeup and ccii benches, schematic).

## Cause

The IBC kick carries a charge set by VDD and the kick capacitor, while the level that IBC must reach is set by the bias current and the threshold of MR. At this crossing both terms go the wrong way, because the kick is largest (high cap, 1.3 V) and the target is lowest (ff, 70 C). A private transient of the conveyor bench deck, with the inner nodes saved, showed IBC kicked to 0.52 V against a final 0.42 V. The pair then drew more current than the degenerated loads could source through RS3 and RS4 (high res), so D1 and D2 collapsed to about 0.42 V against a final 0.91 V. M9 drove N78 to 0.77 V (final 0.62 V), and M8 pulled X3 to 0.65 V (final 0.85 V). U and NAB ran high and pulled VC down to about 40 mV, so the X branch ran wide open until IBC had bled back through MR.

The threshold is sharp. On private copies of the cell, a 30 by 30 um IBC kick still gave a 262% peak and 19.9 us at fast_rc_high, while 28 by 28 um gave 144% and 9.7 us (ccii bench deck, Cc at 8 by 8 um).

## Fix

The IBC kick capacitor XCKIBC was cut from 32 by 32 um to 28 by 28 um. The start-up path itself is unchanged, and the kick remains open loop. Cc was also raised for the phase margin (see the note on the conveyor phase margin over supply), which slows the slow corner by about 2.5 us.

| Figure | typical | slow | fast | fast_rc_high |
|---|---|---|---|---|
| first_edge_us, before | 10.27 | 15.28 | 7.47 | 2.90 |
| first_edge_us | 12.65 | 18.67 | 8.31 | 9.64 |
| second_period_error_pct, before | 0.004 | 0.015 | 0.026 | 67.1 |
| second_period_error_pct | 0.032 | 0.085 | 0.057 | 0.038 |
| startup_us, before | 8.64 | 12.60 | 7.33 | 19.75 |
| startup_us | 12.53 | 17.00 | 7.99 | 8.78 |
| x_peak_pct, before | 109.8 | 111.5 | 112.0 | 268.0 |
| x_peak_pct | 103.9 | 108.8 | 101.2 | 109.0 |

These are schematic figures from `signoff sim signoff/pitcap.toml wakeup` and `ccii` with `--corner NAME --samples 0`. The offset, the Z ratios and the power-down current did not change. At fast_rc_high, the period (7.19 us), INL (0.094% of span), supply shift (0.88%) and power (10.3 uW) hold their rows (osc, inl and supply benches).

## Crossings

After both conveyor changes, the ccii, loop and wakeup benches were run once at each crossing with `signoff sim sweeps/crossings.toml BENCH --corner NAME [--at vdd=X] --samples 0` (schematic). The phase margin is the worst of 2 and 20 pF at 1.1 and 1.3 V.

| Crossing | startup_us | x_peak_pct | x_offset_mv | Z+ / Z- ratio shift | phase margin | first_edge_us | second_period_error_pct |
|---|---|---|---|---|---|---|---|
| slow, 1.1 V | 17.00 | 108.8 | -0.79 | -0.095 / 0.076% | 59.3 deg | 18.67 | 0.085 |
| slow, 1.3 V | 11.47 | 108.8 | -0.22 | -0.094 / 0.076% | 57.6 deg | 13.47 | 0.041 |
| fast, 1.1 V | 10.29 | 100.7 | 0.18 | 0.026 / 0.066% | 67.1 deg | 10.89 | 0.041 |
| slow_rc_low | 18.14 | 107.8 | -0.84 | -0.218 / 0.098% | 60.0 deg | 18.58 | 0.048 |
| fast_rc_high | 8.78 | 109.0 | 0.60 | 0.111 / 0.062% | 62.2 deg | 9.64 | 0.038 |
| typical_rc_low | 13.46 | 103.6 | -0.11 | -0.080 / 0.072% | 62.1 deg | 12.91 | 0.098 |
| typical_rc_high | 11.62 | 104.5 | -0.11 | 0.018 / 0.058% | 59.4 deg | 12.61 | 0.007 |

At slow_rc_low the Z+ ratio shift (-0.22%) misses its 0.15% stretch row. It is a DC figure that the kick and Cc do not touch, and the tree before this change gives the same -0.218%.

## Attempts left out

A start-up aid that ends by itself was tried on private copies. An NMOS follower from KICK to IBC with its gate on G34 conducts while G34 is high, that is until the pair current arrives, and it replaced or shared the IBC kick. With W=1, L=1 and no kick cap it held fast_rc_high to 166% and 13.0 us. It also never turned fully off at the fast corner, where G34 rests only about 0.55 V above IBC, so IBC settled 2 to 6 mV high (L from 1 to 8 um). That shifts the pair current by up to 15%, so it was not kept.

## Still open

The slow corner now leaves 1.3 us of margin on the first-edge row (18.67 us), and the ss crossing with R and C low gives 18.58 us. The IBC kick is 2 um under the size at which the fast crossing fails again. A kick whose charge follows the bias level, or an aid that ends cleanly once the pair current has arrived, would remove both limits.
