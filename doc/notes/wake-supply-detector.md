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

You can rerun this table with `make detector-trips`, which runs the detector testbench (`benches/detector.sp`) through `signoff sim` at the four corners and the three crossings of passives against transistors. The deck holds the detector alone (schematic), sweeps VDD from 0 to 1.3 V and back over 2 ms each way with PD low, and then holds PD high at the corner's supply. A trip is the supply at which LOW crosses VDD/2. The figures below come from that run, with the detector as in commit a88219d.

| Corner or crossing | Process, temperature, R and C | Rising trip | Falling trip | Hysteresis | Current at 1.2 V | Current at 1.3 V | Power-down at the corner's supply |
|---|---|---|---|---|---|---|---|
| slow | ss, 0 C, high | 0.998 V | 0.961 V | 37 mV | 160 nA | 174 nA | 12 pA |
| slow_rc_low | ss, 0 C, low | 1.021 V | 0.984 V | 37 mV | 211 nA | 231 nA | 12 pA |
| typical | tt, 27 C, typical | 0.977 V | 0.946 V | 31 mV | 174 nA | 190 nA | 13 pA |
| typical_rc_low | tt, 27 C, low | 0.990 V | 0.958 V | 32 mV | 203 nA | 222 nA | 13 pA |
| typical_rc_high | tt, 27 C, high | 0.968 V | 0.937 V | 31 mV | 154 nA | 167 nA | 13 pA |
| fast | ff, 70 C, low | 0.921 V | 0.889 V | 32 mV | 195 nA | 212 nA | 17 pA |
| fast_rc_high | ff, 70 C, high | 0.897 V | 0.867 V | 30 mV | 147 nA | 160 nA | 17 pA |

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

First edge and second period count rising edges from the end of the ramp. On a slow ramp the detector releases the macro well before the ramp ends, and OUT then starts while VDD still rises. Those periods follow the moving taps and are not a measure of the sensor. A first cut of the bench counted from the first edge at any time and gave 6.45% at fast and 7.75% at fast_rc_high on the 100 us ramp (tree of commit a88219d, with the timer of that tree). A plain ngspice run of the fast, 100 us deck with more edges saved showed three periods of 5.00 to 5.05 us inside the ramp, while VDD rose at 13 mV/us and X sat about 20 mV above Y, and every period after the end of the ramp was 5.387 to 5.398 us against a settled 5.391 us. The datasheet tells you to count periods only once the supply has reached its final value. The settled period is taken over three periods from 40 us after the ramp, and the run stops 75 us after the ramp.

The figures below come from `signoff sim signoff/pitcap.toml powerup --corner NAME --samples 0` on the tree that merged the detector with the RC wake timer and the SENSE hold, with the extracted conveyor and the other blocks as schematics. Each run covers both ramps of the rows.

| Corner | Ramp | low_fall_us | low_fall_vdd | first edge from LOW | first_edge_us | second_period_pct |
|---|---|---|---|---|---|---|
| typical | 10 us | -1.40 | 1.032 V | 16.13 us | 14.73 | 0.040 |
| typical | 100 us | -17.71 | 0.987 V | 14.81 us | 2.76 | 0.021 |
| slow | 10 us | -0.31 | 1.066 V | 18.15 us | 17.84 | 0.011 |
| slow | 100 us | -7.72 | 1.015 V | 17.25 us | 9.53 | 0.039 |
| fast | 10 us | -2.59 | 0.963 V | 11.84 us | 9.25 | 0.157 |
| fast | 100 us | -28.69 | 0.927 V | 11.57 us | 3.03 | 0.112 |
| fast_rc_high | 10 us | -2.64 | 0.957 V | 17.25 us | 14.61 | 0.053 |
| fast_rc_high | 100 us | -30.36 | 0.905 V | 16.11 us | 6.11 | 0.028 |

On the 10 us ramp LOW falls at a higher supply than the trip of the table above, because TRIP lags the ramp by a few hundred nanoseconds. In every run LOW is still low over the settled periods.

`make powerup-slow-ramp` runs the same bench at typical with `--at ramp=1m` into `build/powerup-slow-ramp/`, in about 6 minutes. No row judges that ramp. The run below was made on the tree of commit a88219d, with the older wake timer and with first_edge_us and second_period_pct counted from the first edge at any time, so its first edge is negative.

| Corner | Ramp | low_fall_us | low_fall_vdd | pdi_fall_us | first_edge_us | second_period_pct |
|---|---|---|---|---|---|---|
| typical | 1 ms | -184.53 | 0.979 V | -182.26 | -165.81 | 0.069 |

On this ramp LOW falls at the DC trip, and the loop rides the last 0.22 V of the ramp at 1.2 mV/us with its second period 0.069% off.

## Effect on the wake-up rows

The detector delays every release by its release delay, 95 to 380 ns, so it moves the wakeup bench's first edges by up to that much. The wake rows with the detector in place are those of the CI run, and the crossings note gives them without it.

Not run: mismatch, the sf and fs corners, and the crossings of `sweeps/crossings.toml` with the whole macro. The powerup rows were run at the four corners of the sign-off only, and the 1 ms ramp on the merged tree was not run.
