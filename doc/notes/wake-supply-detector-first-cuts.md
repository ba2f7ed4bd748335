# Supply detector: first cuts

Three cuts of the supply detector failed before the one described in the note on the supply detector. Each was run in plain ngspice on the detector alone, with the kit header of a sign-off run.sp, unless a sign-off run is named.

## Trip spread of an NMOS stack

**What failed.** The first cut sensed VDD with four nfet_01v8 in series (W=0.42 L=16, gates on VDD) pulling TRIP down against 6 Mohm to VDD, and a PMOS switch added 1.5 Mohm to that load once the supply was good. On a 1 ms ramp up and down, the rising trip was 0.994 V at ss, 0 C, res low, and the falling trip 0.737 V at ff, 70 C, res high. The window between 1.1 V and the oscillator's lowest supply (0.81 V) was too narrow for that spread.

**Cause.** The load current is (VDD - Vm)/R, where Vm is the threshold of the inverter that reads TRIP. A lower threshold voltage lowers the trip, which lowers the current that the stack must carry, which lowers the trip again. The stack sat near strong inversion, where its Vgs moves about 0.12 V for a factor of two in current, so the resistor corners alone moved the trip by 7% from low to high.

**Fix.** Long PMOS with their gates on PD sense VDD directly, at about 12 nA each, into a resistor to VSS. The load current is then set by the inverter's threshold over the resistor and does not follow VDD, and at that density the resistor corners move the trip by 22 to 24 mV. The rising trip at slow_rc_low is 1.021 V and the falling trip at fast_rc_high 0.867 V.

## Release delay of a 9 Mohm load

**What failed.** With four sense PMOS and 9 Mohm (one resistor of l=9000) plus 4.5 Mohm for the hysteresis, the powerup bench at slow gave first_edge_us = 21.15 us on the 10 us ramp, against 20 us. LOW fell 0.83 us after the end of the ramp, 1.5 us after VDD had passed the DC trip (`signoff sim signoff/pitcap.toml powerup --corner slow --samples 0`, extracted conveyor).

**Cause.** The load's poly capacitance, about 0.1 fF/um2 to the substrate, puts about 170 fF on TRIP in the kit's model, which places half of each resistor's capacitance at each end. About 55 nA at the trip charges it slowly.

**Fix.** Eight sense PMOS and 4.5 Mohm kept the trip with half the resistance and gave 20.15 us. The load was then split into units of 1.125 Mohm, which spreads its capacitance along it as a drawn resistor does (20.01 us), and ten sense PMOS lowered the trip by about 20 mV. LOW now falls 0.31 us before the end of the 10 us ramp at slow, and the first edge is 19.85 us (the same command on each of these trees). The detector's current at 1.2 V rose from 87 nA to 174 nA at typical.

## Short PD pulses

**What failed.** Once the load was split into units, a 2 ns pulse on PD lifted LOW to 0.60 V at ff, 70 C, res low, 1.3 V, and a 10 ns pulse lifted it to VDD. LOW then stays high until TRIP has recharged, so a PD pulse too short for the wake cell to count could have counted through the detector.

**Cause.** In the running state the sense PMOS sit in the linear region with TRIP near VDD. Their channels, about 58 fF of gate capacitance each, give and take charge on TRIP when PD switches them, and with the load in units TRIP carries only about 20 fF of its own.

**Fix.** The sense gates take PD through 100 kohm of res_high_po. Pulses of 2, 10 and 30 ns now leave LOW under 1 mV at ss, 0 C, at tt, 27 C and at ff, 70 C, and the release delay after a long power-down grew by about 75 ns, to 381 ns at ss, 0 C, 1.1 V.
