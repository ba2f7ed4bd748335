# pitcap

pitcap is a capacitance-to-period hard macro in SKY130. It turns a 2 to 20 pF sensor capacitance into a square wave whose period grows by about 0.6 us per pF, from a 1.1 to 1.3 V supply over 0 to 70 C, with a power-down pin and a defined wake-up. It serves a humidity and pressure sensor chip, which trims the gain.

The macro is a relaxation oscillator. A second-generation current conveyor copies Y = 0.15 VDD onto X, where it drives RX (about 166 kohm of res_high_po) to VSS. A replica of the X branch sources that current into the sensor (Z+), and a mirrored copy sinks it (Z-). Two continuous-time comparators compare SENSE with taps at 0.5 VDD and 0.75 VDD of the same divider and set and reset a latch, which steers Z+ or Z- onto SENSE. Both the current and the window scale with VDD, so the period is set by the sensor, RX and the divider ratios:

    T = 2 C (VH - VL) / I + 2 (tdL + tdH) = (10/3) RX (C + Cp) + 2 (tdL + tdH)

The conveyor's amplifier uses a tail-less NMOS input pair driven through its bodies, in deep n-well, with local positive feedback through the crossed bodies of its PMOS loads, so that Y can sit near ground. Every block is transistor-level SPICE. Nothing is drawn yet.

## Block diagram

                      VDD
                       |
       PD --+---> [divider] --Y--------------+
            |        |VL  |VH                |
            |        |    |             +----v----------------+
       IB --+-> [bias] --IBC----------->| ccii                |--X--[rx]--VSS
            |        |VBN               | bulk-driven OTA,    |
            |        |                  | class-AB X stage,   |
            |        |                  | Z+ replica, Z- copy |
            |        |                  +--ZP-------ZN--------+
            |        |                     |         |
            |  [comparator lo] <--+     [steer]------+
            |  [comparator hi] <--+------- | -------------- SENSE --[sensor]
            |        | LO   | HI           | CHG CHGB CLAMP
            +---> [control: SR latch, power-down logic, output buffer] --> OUT

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.1 to 1.3 V, 1.2 V nominal |
| VSS | ground | |
| IB | current in | 200 nA bias current into the pin |
| PD | digital in | power-down, active high, VDD levels |
| SENSE | analog | sensor terminal, 2 to 20 pF to VSS |
| OUT | digital out | square wave into 1 pF; low while SENSE charges |

With PD high the divider is opened, every bias is off, SENSE is tied to the lower tap (then at VSS) and OUT is low. IB still flows into its pin. After PD falls, SENSE charges from 0 V and the first rising edge of OUT comes when it reaches the upper tap. Periods are measured between rising edges of OUT.

## Results

Every figure below is from the schematic (no layout is drawn yet), from `signoff run signoff/pitcap.toml` and `signoff run signoff/ccii.toml` at commit e5155c7, both of which ended SIGNOFF OPEN. Typical is tt, 1.2 V, 27 C; slow is ss, 1.1 V, 0 C with high R and C; fast is ff, 1.3 V, 70 C with low R and C.

| Row of the specification | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Period at 10 pF | 4.5 to 7.5 us | 6.09 us | 6.83 us | 5.35 us | met |
| Gain, 2 to 20 pF | 0.54 to 0.66 us/pF (typical) | 0.554 us/pF | | | met |
| Period INL, endpoint fit | 1% of span | 0.35% | 0.39% | 0.33% | met |
| Period shift over 1.1 to 1.3 V at 10 pF | 1% | 0.72% | 0.85% | 0.42% | met |
| Conveyor phase margin, 2 pF / 20 pF | 55 deg | 58.0 / 57.9 deg | 56.0 / 55.9 deg | 62.5 / 62.3 deg | met on the schematic, conveyor not drawn |
| First edge after release, 10 pF | 20 us | 10.3 us | 15.3 us | 7.5 us | met |
| Second period against settled, 10 pF | 1% | 0.004% | 0.015% | 0.026% | met |
| Power-down current (fast, 1.3 V, 70 C) | 50 nA | | | 7.0 nA | met |
| Power at 10 pF (typical) | 12 uW | 9.38 uW | | | met |
| Model period against transistors | 2% | | | | open, no model yet |
| INL, stretch | 0.3% of span | 0.35% | 0.39% | 0.33% | missed, stretch |
| Period jitter at 10 pF, stretch | 100 ppm rms | 1064 ppm | 1072 ppm | 1093 ppm | missed, stretch (estimate) |
| Untrimmed period spread at 10 pF | reported | 2.7% sigma/mean, 20 samples | | | reported |

The conveyor's IBC kick and Cc were changed after that run, for a start-up crossing and for the phase margin at 1.3 V. The wake-up and phase margin figures of that change, from signoff sim on the schematic rather than signoff run, are in the conveyor notes on the start-up crossing and on the phase margin over supply.

The project adds one row of its own. Random conveyor and comparator offsets do not scale with the supply, so the supply bench also runs under 10 fixed-seed mismatch samples at typical. It gives 0.27 to 1.29%, with 4 of 10 samples over 1%, and stays open.

The jitter figure is an estimate from .noise of the two output currents alone, integrated over each ramp. It leaves out comparator and tap noise, so it is a lower bound. ngspice has no periodic noise analysis. The shot-noise floor of a 3 pC ramp is about 163 ppm, so the stretch row is out of reach in this architecture.

![Period and INL over sensor capacitance](doc/period.png)

The plot is drawn by `doc/plot_period.py` from the inl bench logs of the same run. Every open item, with its reason, stands in `signoff/pending`, which CI prints.

## Using it

You need ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`, a tool this project needs: it runs every bench at every corner and judges each row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | simulates the whole oscillator at 10 pF at the typical corner and prints its period and power |
| `make test` | runs the unit tests of the project's own measurements (INL, supply shift, jitter estimate) |

`make signoff` runs both configurations at every corner, as CI does, and `make plots` redraws `doc/period.png` from the last whole run (it needs matplotlib). `.ci/run` installs what CI needs, runs `make test`, runs `signoff run` on `signoff/pitcap.toml` and `signoff/ccii.toml`, and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, and `pitcap.spice`, which wires them |
| `benches/` | plain ngspice decks, one a row or block, and `measure.py`, the INL, supply and jitter figures taken from their logs |
| `signoff/` | the sign-off configurations, the locked limits of the specification and `pending`, the open items |
| `tests/` | unit tests of `measure.py`, with their inputs in `tests/cases/`, and the planted faults that sign-off applies to a copy, in `tests/faults/` |
| `doc/design_review.rst` | the cases found in review and what covers each |
| `doc/notes/` | one note for each design failure met so far, with its cause and fix |
| `doc/plot_period.py` | draws `doc/period.png` from the inl bench logs |
