# Bias: IB pin not joined to the reference diode

## Failure

The first bias cell had no device between the IB pin and VBN, because the two are separate ports. In a scratch operating-point run of the bias cell alone (tt, 1.2 V) the bench's 200 nA had nowhere to go, IB rose to 21 V through the 100 Mohm source resistance and VBN sat at 0 V.

A series NMOS from IB to VBN, gated by PDB, was tried next. Its source sits at VBN (about 0.5 V) with the body on VSS, so body effect left it with too little gate drive at low supply. In the same scratch sweep IB rose to 6.8 V at tt, 1.1 V and to 11.9 V at ss, 0 C, 1.1 V.

## Fix

IB now reaches VBN through a short res_high_po link (w=0.35, l=1, about 1.96 kohm at typical in a plain ngspice operating point), which drops about 0.4 mV at 200 nA and needs no gate drive. In power-down XOFFN clamps VBN, and IB flows through the link and the clamp to VSS. The blocks testbench shows VBN at about 1 mV in power-down at every corner (vbn_pd_v, schematic).
