# pitcap

pitcap is a capacitance-to-period hard macro in SKY130. It turns a 2 to 20 pF sensor capacitance into a square wave whose period grows by about 0.6 us per pF, from a 1.1 to 1.3 V supply over 0 to 70 C, with a power-down pin and a defined wake-up. It serves a humidity and pressure sensor chip, which trims the gain.

## Block diagram

                      VDD
                       |
       PD --+---> [divider] --Y--------------+
            |        |VL  |VH                |
            |        |    |             +----v----------------+
       IB --+-> [bias] --IBC, IBS------>| ccii                |--X--[rx]--VSS
            |        |VBN               | bulk-driven OTA,    |
            |        |                  | class-AB X stage,   |
            |        |                  | start-up aid,       |
            |        |                  | Z+ replica, Z- copy |
            |        |                  +--ZP-------ZN--------+
            |        |                     |         |
            |  [comparator lo] <--+     [steer]------+
            |  [comparator hi] <--+------- | -------------- SENSE --[sensor]
            |        | LO   | HI           | CHG CHGB CLAMP
            +---> [wake timer] --READY--> [control: SR latch, power-down logic, output gate and buffer] --> OUT

## Results

The table holds every row of the sign-off at every corner: the rows of the specification, the project's own rows and the block targets of the plan. It is written by `doc/results_table.py` from `values.csv` and the status column of `signoff run signoff/pitcap.toml` in the run that its first line names. Every row of the whole oscillator runs with the extracted conveyor and the other blocks as schematics. The sign-off labels these figures "on the schematic", which the pending list records as a fault of the tool. A range gives the least and greatest of the mismatch samples, with their number in parentheses.

<!-- results table begins -->
<!-- results table ends -->

Every open item, with its reason, stands in `signoff/pending`, which CI prints. The datasheet (`doc/datasheet.md`) repeats this table and adds the period, supply and wake-up plots, the sensitivities to the sensor's series resistance, leakage and temperature, and the rows that are not met.

## Design

The macro is a relaxation oscillator. A second-generation current conveyor copies Y = 0.15 VDD onto X, where it drives RX (about 166 kohm of res_high_po) to VSS. A replica of the X branch sources that current into the sensor (Z+), and a mirrored copy sinks it (Z-). Two continuous-time comparators compare SENSE with taps at 0.5 VDD and 0.75 VDD of the same divider and set and reset a latch, which steers Z+ or Z- onto SENSE. Both the current and the window scale with VDD, so the period is set by the sensor, RX and the divider ratios:

    T = 2 C (VH - VL) / I + 2 (tdL + tdH) = (10/3) RX (C + Cp) + 2 (tdL + tdH)

The conveyor's amplifier uses a tail-less NMOS input pair driven through its bodies, in deep n-well, with local positive feedback through the crossed bodies of its PMOS loads, so that Y can sit near ground. Every block is transistor-level SPICE. The conveyor is drawn in Magic, and the whole oscillator is signed off with its extracted netlist in place of its schematic.

The period model (`model/pitcap.py`) builds the period from block simulations that its bench `model` runs at each corner, and compares it with the whole oscillator at 10 pF in the same run. The model's note in `doc/notes/` gives its equation, its error terms, and its sweeps over 2 to 20 pF, temperature and mismatch.

The project adds rows of its own. The conveyor's phase margin is held at both ends of the supply range, because the first cut gave 54.1 degrees at ss, 0 C, 1.3 V. Random conveyor and comparator offsets do not scale with the supply, so the supply bench also runs under 10 fixed-seed mismatch samples at typical, and that row stays open. The wake-up rows are also held after power-down pulses of 100 ns, 4 us and 60 us entered while the loop runs, at 2 pF as at 10 pF.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.1 to 1.3 V, 1.2 V nominal |
| VSS | ground | |
| IB | current in | 200 nA bias current into the pin |
| PD | digital in | power-down, active high, VDD levels |
| SENSE | analog | sensor terminal, 2 to 20 pF to VSS |
| OUT | digital out | square wave into 1 pF; low while SENSE charges |

With PD high the divider is opened, every bias is off, SENSE is tied to the lower tap (then at VSS) and OUT is low. IB still flows into its pin. Inside the macro PD is stretched by about 1 us, so that a short pulse resets the conveyor as fully as a long one, and PD must be high while the supply ramps. When it falls, the conveyor's start-up aid pushes its slow bias nodes until a copy of its input-pair bias diode shows that the bias has arrived, and the loop starts to run at once. A wake timer of about 13 us (one 50 nA bias unit discharging 0.8 pF) holds OUT low meanwhile, so that the periods that still carry the conveyor's settling never reach OUT. The first rising edge of OUT comes at the end of the timer or at the next rising edge of the latch after it, and the first full period starts there. A power-down pulse of 100 ns or longer restarts the aid and the timer. Periods are measured between rising edges of OUT.

## Conveyor layout

![Conveyor layout](doc/ccii_layout.png)

`layout/ccii.tcl` draws the conveyor from the kit's Magic device generators, in hand-placed rows with hand-written wiring. It is 127,157 um2, and its extraction adds 3,563 fF of wiring capacitance (figures ccii.area_um2 and ccii.wiring_fF of `signoff run signoff/ccii.toml` on branch layout2, commit 092d63e). That run finds no DRC error in KLayout or Magic, matches the layout by LVS, and holds the phase-margin row on the extracted netlist at every corner (62.0 degrees worst, at slow with 20 pF).

| Structure | As drawn |
|---|---|
| MR, M1 and M2 | one row of fingers in the order MR M1 M2 M2 M1 MR about one centre, with dummies XDMR1 and XDM11 at its ends and XDM21 and XDM22 beside M2 |
| wells of MR, M1 and M2 | three p-well islands inside one deep n-well on VDD, parted by n-well strips, the outer two on Y (MR, M1 and MRS) and the middle one on XF (M2) |
| start-up aid | MRS as one finger between the right MR finger and XDM11, with XIBSC and the sense inverter just outside the deep n-well beside it to keep IBS short. The latch ends the row of the X and Z branches, and each aid switch sits beside its resistor at the end of the resistor row. |
| M14, M21, M24 and cascodes M16, M25 | common-centroid fingers |
| M3 and M4 | interdigitated, each finger in its own n-well |
| RS3 and RS4, R1 and R2, RS7 and RS8, RS9 and RS10 | halves interleaved, with a dummy resistor at each end of the group |
| guard rings | one for each device, from the generator |

Magic extracts no well junction, so the p-well to deep n-well junctions of Y and XF and the deep n-well to substrate junction are kept as kit diodes in `cells/pitcap.spice`, beside the conveyor, with the areas and perimeters of the drawn wells. The conveyor's own benches run without them.

## Using it

You need ngspice 45, Magic, Netgen and KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`, a tool this project needs: it runs every bench at every corner and judges each row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | simulates the whole oscillator at 10 pF at the typical corner and prints its period and power |
| `make test` | runs the unit tests of the project's own measurements (INL, supply shift, jitter estimate), of the period model and of the datasheet scripts |
| `make layout` | draws the conveyor into `build/layout/ccii.gds` |
| `make crossings` | runs the block benches at the crossings of the ranges into `build/crossings/`, outside the sign-off |
| `make model-inl` | runs the period model over 2 to 20 pF in 1 pF steps at typical |
| `make model-temperature` | runs the model bench at 0, 35 and 70 C at typical |
| `make model-mismatch` | runs the model bench on 10 mismatch samples at typical |

`make signoff` draws the conveyor and runs both configurations at every corner, as CI does. `make plots RUN="..."` redraws the datasheet's plots from the last whole run (it needs matplotlib), and `make table RUN="..."` rewrites the results tables of the datasheet and of this README, where RUN names that run for the titles. `make layout-plot` redraws `doc/ccii_layout.png` with the klayout Python module. `.ci/run` installs what CI needs, runs `make test`, draws the conveyor, runs `signoff run` on `signoff/pitcap.toml` and `signoff/ccii.toml`, and prints `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit a block, and `pitcap.spice`, which wires them |
| `benches/` | plain ngspice decks, one a row or block, and `measure.py`, the INL, supply and jitter figures taken from their logs |
| `signoff/` | the sign-off configurations, the locked limits of the specification and `pending`, the open items |
| `tests/` | unit tests of `measure.py`, of the model and of the datasheet scripts, with their inputs in `tests/cases/`, and the planted faults that sign-off applies to a copy, in `tests/faults/` |
| `doc/design_review.rst` | the cases found in review and what covers each |
| `doc/notes/` | one note for each design failure met so far, with its cause and fix |
| `layout/ccii.tcl` | the Magic script that draws the conveyor |
| `sweeps/` | the crossings of the ranges, as extra corners and a script that runs the block benches there, and the model's mismatch configuration |
| `model/` | the period model, its bench and its sweep over the sensor range |
| `doc/datasheet.md` | the datasheet |
| `doc/plot_datasheet.py` | draws the datasheet's period, supply and wake-up plots from a sign-off run's logs |
| `doc/results_table.py` | writes the results tables of the datasheet and of this README from a sign-off run's `values.csv` |
| `doc/plot_layout.py` | draws `doc/ccii_layout.png` from the conveyor's GDS |
