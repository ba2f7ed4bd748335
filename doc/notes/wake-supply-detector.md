# Wake-up: supply detector

The supply detector (`cells/supply_detector.spice`) holds the macro in power-down while VDD is below its trip. Its output LOW enters the wake cell beside PD (PDRAWB = NOR(PD, LOW)), so LOW high restarts the PD stretch, the conveyor's start-up aid and the wake timer exactly as PD high does. A supply ramp from 0 V with PD held low is then a release: when VDD passes the trip, LOW falls and the macro wakes up as after a falling PD.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | |
| PD | digital in | the macro's PD pin; high turns the detector off and holds LOW high |
| LOW | digital out | high while VDD is below the trip or PD is high |

## Design

```
       VDD --------+--------------------+-------------+
                   |                    |             |
               XSENSE1..10            XINVP         XHOLD
               pfet_01v8              W=0.42        MIM, about 20 fF
               W=0.42 L=16            L=0.15          |
  PD --XFILTER-- gates                  |             |
       100 kohm    |        TRIP ----- gates          |
                   |          |         +-------------+------ LOW
                 TRIP --------+         |
                   |                  XINVN
               XLOAD1..4              W=0.42 L=0.5
               4.5 Mohm                 |
                   |                   VSS
                  TAP ----- XSHORT W=0.42 L=0.5, gate LOW ----- VSS
                   |
               XHYST1..2
               2.25 Mohm
                   |
                  VSS
```

Ten long PMOS with their gates on PD, through XFILTER, source a current into TRIP, which is loaded to VSS by 4.5 Mohm of res_high_po. Below the trip they carry almost nothing, the load holds TRIP at VSS and the inverter holds LOW at VDD. Their current grows exponentially with VDD, and the rising trip is the supply at which it lifts TRIP to the inverter's threshold, about VDD/2, with about 12 nA in each PMOS. LOW then falls and opens XSHORT, which puts 2.25 Mohm more into the load. TRIP rises further, so the output snaps, and VDD must fall by 30 to 37 mV before LOW rises again.

The trip is the Vsg of pfet_01v8 at W=0.42 L=16 and 12 nA. Of the PMOS sizes tried, this one moves least from ss, 0 C to ff, 70 C (about 10%), and at that current the resistor corners move the trip by 22 to 24 mV from low to high. The load is six units of 1.125 Mohm (w=0.35, l=1125) in series, which spreads its poly capacitance along it as a drawn resistor does.

While PD is high, the sense gates sit at VDD, so the detector draws only leakage, the load pulls TRIP to VSS and LOW is high. The gates take the PD pin and never PDI, since PDI follows LOW and would hold the detector off. After PD falls, the PMOS recharge TRIP, and LOW falls 95 to 380 ns later (plain runs below). The 100 kohm XFILTER keeps PD pulses of 30 ns or less away from TRIP, so the shortest PD pulse that counts is still set by the wake cell alone.

At a supply below the thresholds every transistor is off, and the load alone holds TRIP at VSS. On a 10 us ramp the inverter's PMOS cannot charge LOW below about 0.5 V, and XHOLD carries LOW up with VDD there. In plain runs with 3 fF on LOW for the wake cell's gates, LOW stays above 0.80 VDD from 50 mV up at ss, 0 C, and above 0.82 VDD at ff, 70 C. On the 2 ms sweep below, LOW is within 2 mV of VDD at 0.3 V at every crossing.

## Trips and currents

You can rerun this table with `make detector-trips`, which runs `sweeps/detector_trips.sh`. The script writes one plain ngspice deck for each crossing into `build/detector-trips/`, with the kit header that the sign-off's run.sp carries and a `.spiceinit` that sets `ngbehavior=hsa`, `ng_nomodcheck` and `num_threads=1`. Each deck holds the detector alone (schematic), sweeps VDD from 0 to 1.3 V and back over 2 ms each way with PD low, and then holds PD high at 1.3 V. A trip is the supply at which LOW crosses VDD/2. The figures below come from that run on the tree of commit a88219d.

| Crossing | Process, temperature, R and C | Rising trip | Falling trip | Hysteresis | Current at 1.2 V | Current at 1.3 V | Power-down at 1.3 V |
|---|---|---|---|---|---|---|---|
| slow | ss, 0 C, high | 0.998 V | 0.961 V | 37 mV | 160 nA | 174 nA | 14 pA |
| slow_rc_low | ss, 0 C, low | 1.021 V | 0.984 V | 37 mV | 211 nA | 231 nA | 14 pA |
| ss, R and C typical | ss, 0 C, typical | 1.008 V | 0.971 V | 37 mV | 181 nA | 198 nA | 14 pA |
| typical | tt, 27 C, typical | 0.977 V | 0.946 V | 31 mV | 174 nA | 190 nA | 14 pA |
| typical_rc_low | tt, 27 C, low | 0.990 V | 0.958 V | 32 mV | 203 nA | 222 nA | 14 pA |
| typical_rc_high | tt, 27 C, high | 0.968 V | 0.937 V | 31 mV | 154 nA | 167 nA | 14 pA |
| fast | ff, 70 C, low | 0.921 V | 0.889 V | 32 mV | 195 nA | 212 nA | 17 pA |
| fast_rc_high | ff, 70 C, high | 0.897 V | 0.867 V | 30 mV | 147 nA | 160 nA | 17 pA |
| ff, R and C typical | ff, 70 C, typical | 0.908 V | 0.876 V | 31 mV | 167 nA | 181 nA | 17 pA |

The trips do not depend on the final supply, so the supply crossings (slow at 1.3 V, fast at 1.1 V) share the rows of their process corner. The highest rising trip, 1.021 V at slow_rc_low, leaves 79 mV to the lowest operating supply of 1.1 V. The lowest falling trip, 0.867 V at fast_rc_high, lies 57 mV above the lowest supply at which the oscillator still runs at ff, 70 C.

That supply was found on the tree of commit ceceb65, before the detector, with `signoff sim signoff/pitcap.toml osc --corner fast --at vdd=0.7,0.8,0.9,1.0 --samples 0`, then `--at vdd=0.82,0.84,0.86,0.88` and `--at vdd=0.81`, and at fast_rc_high with `--at vdd=0.8,0.82` and `--at vdd=0.74,0.77` (extracted conveyor). At fast the oscillator runs at 0.81 V with a settled period of 6.44 us, against 5.39 us at 1.3 V, and stops at 0.80 V. At fast_rc_high it runs at 0.80 V (10.64 us) and stops at 0.77 V. The lowest supply is therefore 0.81 V.

The detector's current counts in the power row and its leakage in the powerdown row. On the tree of commit a88219d, `signoff sim signoff/pitcap.toml osc --corner typical --samples 0` gives osc.power_uw = 9.67 uW (at most 12), of which the detector's 174 nA at 1.2 V is 0.21 uW. `signoff sim signoff/pitcap.toml powerdown --corner fast --samples 0` gives powerdown.idd_na = 7.92 nA (at most 50), of which the detector is 17 pA. Both runs have the extracted conveyor and the other blocks as schematics.

The release delay after a long power-down comes from plain ngspice runs of the detector alone, with PD high for 50 us, then low, and 3 fF on LOW: 381 ns at ss, 0 C, res high, 1.1 V; 330 ns at ss, 0 C, res low, 1.1 V; 158 ns at ff, 70 C, res low, 1.1 V; 95 ns at ff, 70 C, res low, 1.3 V. These decks were scratch files and are not kept.

## Power-up bench

`benches/powerup.sp` ramps VDD and the IB source's own supply together from 0 V to vdd over `ramp`, with PD held low, at 10 pF. The fixture's supplies are DC sources, so the deck's control block turns both into the ramp with `alter`. The bench prints:

| Figure | Meaning |
|---|---|
| low_fall_us | time at which LOW falls through vdd/2, from the end of the ramp |
| low_fall_vdd | VDD at that time |
| pdi_fall_us | time at which PDI falls, from the end of the ramp |
| first_edge_us | first rising OUT edge at vdd/2, from the end of the ramp (row powerup_first_edge, at most 20 us) |
| edge_after_low_us | first rising OUT edge, from the fall of LOW |
| second_period_pct | second full period between rising edges against the settled period (row powerup_second_period, at most 1%) |

The settled period is taken over three periods from 40 us after the ramp, and the run stops 75 us after the ramp. The first edge comes before the end of a slow ramp, so first_edge_us can be negative, and the bench lists it in `as_printed`.

The figures come from `signoff sim signoff/pitcap.toml powerup --corner NAME --samples 0` on the tree of commit a88219d, with the extracted conveyor and the other blocks as schematics. Each run covers both ramps of the rows.

| Corner | Ramp | low_fall_us | low_fall_vdd | pdi_fall_us | first_edge_us | second_period_pct |
|---|---|---|---|---|---|---|
| typical | 10 us | -1.40 | 1.032 V | -0.11 | 14.83 | 0.023 |
| typical | 100 us | -17.71 | 0.987 V | -15.75 | -0.18 | 0.255 |
| slow | 10 us | -0.31 | 1.066 V | 1.20 | 19.85 | 0.017 |
| slow | 100 us | -7.72 | 1.015 V | -5.71 | 13.02 | 0.014 |
| fast | 10 us | -2.59 | 0.963 V | -1.62 | 10.10 | 0.122 |
| fast | 100 us | -28.69 | 0.927 V | -27.32 | -14.37 | 6.45 |
| fast_rc_high | 10 us | -2.64 | 0.957 V | -1.21 | 14.16 | 0.029 |
| fast_rc_high | 100 us | -30.36 | 0.905 V | -28.17 | -16.97 | 7.75 |

On the 10 us ramp LOW falls at a higher supply than the trip of the table above, because TRIP lags the ramp by a few hundred nanoseconds. In every run LOW is still low over the settled periods (low_after_max under 15 uV).

`make powerup-slow-ramp` runs the same bench at typical with `--at ramp=1m` into `build/powerup-slow-ramp/`, in about 6 minutes. No row judges that ramp. The run below was made after commit a88219d, with only comments changed since.

| Corner | Ramp | low_fall_us | low_fall_vdd | pdi_fall_us | first_edge_us | second_period_pct |
|---|---|---|---|---|---|---|
| typical | 1 ms | -184.53 | 0.979 V | -182.26 | -165.81 | 0.069 |

On this ramp LOW falls at the DC trip, and the loop rides the last 0.22 V of the ramp at 1.2 mV/us with its second period 0.069% off.

## Open rows

One row is missed and stands in `signoff/pending`, and one is met with little margin.

- **powerup_first_edge at slow, 10 us ramp.** 19.85 us meets 20 us by 0.15 us. LOW falls 0.31 us before the end of the ramp, and the first edge comes 20.16 us after it: the stretch (1.5 us), the wake timer (14 to 15 us at slow) and the wait for the latch's next rising edge. The same wait makes the wake rows miss at slow on this tree with or without the detector (below). The shorter timer of review case T2 is the fix, not the detector.
- **powerup_second_period at fast and fast_rc_high, 100 us ramp.** The detector releases at 0.93 and 0.91 V, 29 and 30 us before the ramp ends, so the first periods run while VDD still rises at 13 mV/us, and the second one is 6.4% (fast) and 7.7% (fast_rc_high) short. A plain ngspice run of the sign-off's fast, 100 us deck for an earlier cut of the detector, which released at 0.958 V, was made with more edges and X and Y saved. Its three periods inside the ramp were 5.00 to 5.05 us, and every period after the end of the ramp was 5.387 to 5.398 us against a settled 5.391 us. X/VDD sat at 0.166 to 0.168 during the ramp against Y/VDD at 0.150, that is X about 20 mV above Y, and at 0.146 to 0.156 after it. The loop's current therefore follows the slope of the supply. A trip that waits for the end of a 100 us ramp at fast would have to lie above about 1.05 V at ff, 70 C and below 1.1 V at ss, 0 C, while the Vsg that sets the trip is about 10% lower at ff, 70 C. The fix belongs to the conveyor's tracking of Y under a supply slope.

## Effect on the wake-up rows

The detector delays every release by its release delay, so it moves the wakeup bench's first edges. The wakeup bench was run with `signoff sim signoff/pitcap.toml wakeup --corner NAME --samples 0` on the tree of commit a88219d, and on a copy of the tree of commit ceceb65 (before the detector) with the same drawn conveyor.

| Corner | Release | first edge, ceceb65 | first edge, a88219d |
|---|---|---|---|
| slow | first | 20.67 us | 21.06 us |
| slow | after 100 ns | 21.14 us | 20.77 us |
| slow | after 4 us | 21.59 us | 22.42 us |
| slow | after 60 us | 20.52 us | 20.88 us |
| fast_rc_high | first | 18.77 us | 18.88 us |
| fast_rc_high | after 100 ns | 19.78 us | 19.87 us |
| fast_rc_high | after 4 us | 20.61 us | 16.92 us (a runt, see below) |
| fast_rc_high | after 60 us | 18.62 us | 18.73 us |

The wake_first_edge row misses at slow and fast_rc_high on both trees, because OUT now waits for the latch's next rising edge after the timer. With the detector the slow corner's first edges move by -0.37 to +0.83 us. The second-period rows hold on both trees at both corners.

At fast_rc_high the run with the detector also shows a 4 ns runt on OUT 16.92 us after the 4 us pulse, which the bench counts as the first edge (narrowest_pulse_pct 0.098%). It is a time-step artifact, not the circuit. A plain ngspice run of that run.sp with the control block's nodes saved shows EN rising while QB was still high, in one time step just before the lower comparator's edge, with no input to the enable latch changing. The same deck with the maximum step cut from 5 ns to 1 ns gives EN rising after QB has fallen and no runt. The note on the false latch flip describes the same kind of event.

Not run: mismatch, the sf and fs corners, and the crossings of `sweeps/crossings.toml` with the whole macro. The powerup rows were run at the four corners of the sign-off only.
