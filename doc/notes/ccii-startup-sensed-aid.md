# Conveyor: start-up aid on the sensed bias, and a wake timer on OUT

## What failed

The start-up kick of the conveyor was five MIM capacitors driven by a rail step at release (IBC, NAB and N78 up, G34 and X3 down). Their charge was sized open loop, once against the schematic and once against the drawn wiring. Runs of the landed design in plain ngspice, outside the sign-off, found four failing cases (the design review's cases from the first phase):

| Case | Figure before |
|---|---|
| W1, fast_rc_high, 10 pF, schematic conveyor | first edge 2.96 us, second period +16.8% |
| W2, typical, PD high for 4 us while running | first two periods -3.0% and +3.5% (schematic), +24.7% and +1.9% (extracted) |
| W3, typical, 100 ns PD pulse while running | next two periods +5.8% and +3.5% (schematic), +36% and +27% (extracted) |
| W4, typical, 2 pF | second period -4.3% (schematic), +2.4% (extracted) |

## Cause

Private runs of the whole macro with the conveyor's inner nodes saved (schematic, 2 pF, typical) showed three things.

- The conveyor settles slowly from power-down. X was 50 mV from Y at 2 to 3 us after release and still 15 mV off at 6 to 8 us, so at 2 pF the first three periods were -19%, -4% and +7% off. At slow, X reached Y only 12 us after release. VC, which rested at VDD in power-down, came down last and starved the X branch through its cascode.
- A kick carries a charge set by VDD and its capacitor, while the level a node must reach is set by the bias and the thresholds. No one size holds from ss to ff with both wirings.
- The loop keeps settling after X has reached Y. Even when the oscillator's start was held back until the conveyor had settled, the first periods after the start were off by 0.5 to 1%, because VC, T and U take several microseconds to reach the periodic state of the switched outputs. With the loop held for 8 us, the second period was still -1.4% at slow and -1.3% at fast_rc_high.

## Fix

Four changes, all in the schematic, and the drawn conveyor follows the first two.

1. **An aid that ends on its bias.** A latch AID is set by PD. While AID and PDB are high, resistor-limited currents push IBC (about 1.4 uA), NAB and N78 up, and pull G34 and X3 down. MRS, an 8/20 copy of MR in the same p-well, compares IBC with a 50 nA sense leg from the bias block. At the final IBC it would carry 80 nA, so it trips about 15 mV before IBC arrives, and the latch clears AID. The resistor sizes set only how fast each node moves. When the aid ends, it ends on the sensed bias. AID is gated with PDB, because the pushed nodes sit on their clamps in power-down. An ungated first version drew 4.99 uA there.
2. **VC rests at VSS.** The RC branch of the cascode bias opens in power-down and VC is clamped to VSS, so the cascodes conduct from release.
3. **A stretched power-down.** Every block sees PDI, which is PD stretched by the discharge of a 0.45 pF MIM through 1 Mohm, 0.93 us at typical, 1.63 us at slow and 0.92 us at fast_rc_high (private runs of the macro with the schematic conveyor). The discharge switch is off in power-down, so the stretch draws nothing there.
4. **A wake timer on OUT.** The loop runs from release, but OUT is held low until READY. A 0.8 pF MIM is precharged in power-down and discharged by one 50 nA VBN unit (about 13 us at typical, 14 to 15 us at slow and fast_rc_high). OUT = QB and READY, so the first OUT edge comes at READY or at the next latch edge after it. The periods that carry the conveyor's settling never reach OUT. Any PD pulse of 100 ns or more recharges the timer and sets AID again.

Without the G34 pull, the rising IBC lifted D1, D2 and G34 about 0.15 V above VDD and the loads stayed off. Without the X3 and N78 pushes, X stayed near 0 V for over 20 us. With an X3 pull alone and AID cleared on a copy of M14, AID ended 0.5 us after release, long before IBC, and the loop then stalled with D1 and D2 near VDD.

## Later failures and their fixes

Three more failures were met after the first cut above, and each was mended:

- **Overshoot after the aid.** A review run of the whole macro at ff, 1.3 V, 70 C with res high and cap low (a crossing), 2 pF, gave 8.0% on the second period, and two of eight fixed-seed mismatch dies at fast_rc_high gave -4.4% and -8.1%. The G34 and X3 pulls had moved those nodes far past their final values by the time the aid ended, X overshot to 0.52 V, and the loop took about 10 us to recover. Halving both pulls (4 and 8 Mohm) took the crossing to 0.36% and both dies to 0.07% (private wakeup runs with the schematic conveyor, 2 ns steps). A weaker IBC push with the halved pulls failed the same crossing at -5.4%, because the aid then lasted longer.
- **A 100 ns pulse on the extraction.** With the drawn conveyor the 100 ns pulse gave 1.08% at 10 pF and 17.9% at 2 pF at slow (signoff sim, wakeup bench, extracted conveyor), while the 4 us pulse gave 0.19 and 0.49%. The pulse left the conveyor half reset, a state the aid does not read, since it only asks whether IBC has arrived. Stretching PD to PDI fixed it. A stretch near 6 us (4 Mohm and 1 pF) pushed the first edge at 2 pF to 19.3 us at typical, and one near 1.5 us with a shorter timer gave 1.24% after the first release at 2 pF at slow, so the stretch was cut to about 1 us and the timer kept at its 0.8 pF.
- **Power-down current.** The first aid was not gated with PDB, and drew 4.99 uA in power-down.

## Figures

The wakeup bench releases PD at 5 us and then enters power-down for 100 ns, 4 us and 60 us while the loop runs. It prints the first edge and the second full period after each release against the settled period at the end of the run. The rows take the worst of the four releases. In the CI run of commit 82b0f51 (extracted conveyor, clean clone):

| Corner | first edge, 10 pF | second period, 10 pF | first edge, 2 pF | second period, 2 pF |
|---|---|---|---|---|
| typical | 16.78 us | 0.122% | 14.47 us | 0.380% |
| slow | 16.14 us | 0.172% | 16.84 us | 0.333% |
| fast | 14.76 us | 0.110% | 12.91 us | 0.209% |
| fast_rc_high | 18.83 us | 0.038% | 16.36 us | 0.526% |

The tree of commit aed083b, before the estimated wire loads on IBS and PDI were added, with the schematic conveyor (`signoff sim signoff/pitcap.toml wakeup --corner NAME --samples 0 --schematic`):

| Corner | first edge, 10 pF | second period, 10 pF | first edge, 2 pF | second period, 2 pF |
|---|---|---|---|---|
| typical | 16.63 us | 0.021% | 14.26 us | 0.204% |
| fast_rc_high | 18.79 us | 0.074% | 16.35 us | 0.090% |

The cases that opened this work, after the fix, from the same runs (S schematic, E extracted, CI run of commit 82b0f51):

| Case | Before | After |
|---|---|---|
| W1, fast_rc_high, 10 pF, first release | first edge 2.96 us, second period +16.8% (S) | first edge 18.52 us (S), 18.48 us (E); second period 0.056% (S), 0.038% (E) |
| W2, typical, 4 us PD while running, 10 pF | -3.0% and +3.5% (S), +24.7% and +1.9% (E) on the first two periods | second period 0.021% (S), 0.122% (E) |
| W3, typical, 100 ns PD while running, 10 pF | +5.8% and +3.5% (S), +36% and +27% (E) | second period 0.003% (S), 0.020% (E) |
| W4, typical, 2 pF, first release | second period -4.3% (S), +2.4% (E) | second period 0.132% (S), 0.319% (E) |

Before the fix the first full period was judged as well; now the first period after the timer is not a row, because OUT may rise at READY in the middle of a discharge. The extracted figures for each release stand in the wakeup bench's run.log of that run. The power-down current at fast is 16.6 nA and the power at typical 9.47 uW (CI run). The ccii bench at typical, over 10 fixed-seed mismatch samples with the schematic conveyor, ended the aid 0.97 to 0.99 us after release in every sample (`signoff sim signoff/pitcap.toml ccii --corner typical --samples 10 --schematic`, at commit e5be685, before the pulls were halved). The crossings note gives the aid's end, X's settle time and the wake rows at the seven crossings.

## Costs and limits

- The first edge is set by the timer at small capacitance. At 10 pF it is at most the timer plus half a period, 17.4 us at slow. At 20 pF, which no row judges, the first ramp from 0 V to the upper tap takes about 17 us at typical, and the first edge can come up to half a period after the timer, so it can exceed 20 us at slow. This was not simulated.
- The first full period after the timer can be short, because OUT may rise at READY in the middle of a discharge. Your counter should drop the first period.
- The timer follows VDD (the discharge ends at the inverter threshold, near VDD/2) and the MIM's corner. In the crossings run it left 1.013% on the second period at 2 pF at ff, 1.1 V, 70 C, where it ends earliest, and a first edge of 19.69 us at 10 pF at ss, 1.3 V, 0 C, where it ends latest (pending item wake_fast_low_supply). A first inverter with a strong PMOS and an L=4 NMOS, so that the timer would discharge a swing that does not follow VDD, was tried with a 1.06 pF timer. It lengthened the timer by about 20% at every supply, the first edge at 10 pF missed 20 us at slow (20.93 us), and it was not kept. A timer that follows RX, which sets the period, is the next step.
