# Comparator: power-down leakage of the low-threshold mirrors

## Failure

With the PMOS sources on VDD and A, B and C clamped to VDD in power-down, a scratch operating point of one comparator at ff, 1.3 V, 70 C with VBN at 0 V drew 71 nA from VDD, against a few nA allowed (schematic).

## Cause

pfet_01v8_lvt at W=2, L=0.5 leaks about 16 nA per um at Vsg=0 at that corner. XPA and XQ each passed 33 nA into the clamped NMOS side. The output buffer's pfet_01v8 at L=0.15 added 6 nA while OUT was held low.

## Fix

A pfet_01v8 header (W=4, L=0.35, gate on PD) now feeds every low-threshold PMOS and the last buffer pull-up from a switched supply. In power-down A and B are clamped to that switched supply and C1, C and D to VSS, so no device sees a supply across it that can feed a leakage path. The drop across the header is under 15 mV at the slow corner. The scratch operating point now gives 0.03 nA at ff, 1.3 V, 70 C (schematic).
