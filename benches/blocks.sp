pitcap bias, divider, control and steer blocks

.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/control.spice
.include ../cells/steer.spice

* Event times scale with VDD so that the sensor ramp at 1.1 uA into 11 pF
* (0.1 V/us) turns between 0.5 VDD and 0.75 VDD, as in the loop. PD is
* released at 2 us, the first ramp runs from 0 V to 0.85 VDD, then four
* periods of 5 VDD us follow before PD is asserted again.
.param trun={2u}
.param thi1={trun+8.5u*vdd}
.param tlo1={thi1+3.5u*vdd}
.param thi2={tlo1+2.5u*vdd}
.param tlo2={thi2+2.5u*vdd}
.param thi3={tlo2+2.5u*vdd}
.param tlo3={thi3+2.5u*vdd}
.param thi4={tlo3+2.5u*vdd}
.param tlo4={thi4+2.5u*vdd}
.param tpd={tlo4+3u*vdd}
.param tedge=10n
.param tsharp=1n
.param tpulse=200n
.param iz=1.1u

* supply each block under test from its own source
VDD vdd 0 {vdd}
VDDBIAS vddbias 0 {vdd}
VDDDIV vdddiv 0 {vdd}
VDDCTL vddctl 0 {vdd}
VDDSTEER vddsteer 0 {vdd}

* feed the bias current from its own supply
VIBSUPPLY ibsupply 0 {vdd}
IIB ibsupply ib 200n
RIB ibsupply ib 100Meg

* drive power-down through 1 kohm
VPDSRC pdsrc 0 PWL(0 {vdd} {trun} {vdd} {trun+tedge} 0 {tpd} 0 {tpd+tedge} {vdd})
RPD pdsrc pd 1k

* copy the comparator output stage, so LO and HI get the edges of the loop
.subckt compout VDD IN OUT
XI1N MID IN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI1P MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XI2N OUT MID 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XI2P OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends

* time the latch at one fixed supply
* SENSE is held mid-window and the Z outputs carry the ramp current, so the
* steer block loads CHG and CHGB as in the loop.
.subckt latchrig VDD PDSRC LOSRC HISRC LO HI CHG CHGB OUT params: supply=1.2
XLODRV VDD LOSRC LO compout
XHIDRV VDD HISRC HI compout
RPD PDSRC PD 1k
XCTL VDD 0 PD PDB LO HI CHG CHGB CLAMP PDB OUT control
XSTEER VDD 0 ZP ZN SENSE VL CHG CHGB CLAMP CLAMP steer
VSENSE SENSE 0 {0.625*supply}
VVL VL 0 {0.5*supply}
IZP VDD ZP 1.1u
IZN ZN 0 1.1u
COUT OUT 0 1p
.ends

* run the latch at 1.1 V and 1.3 V, reset at 0.5 and 1.5 us, set at 1.0 and 2.0 us
VRIG11 rig11 0 1.1
VPD11 pd11 0 PWL(0 1.1 0.2u 1.1 0.21u 0)
VHI11 hi11src 0 PWL(0 0 0.5u 0 0.501u 1.1 0.7u 1.1 0.701u 0 1.5u 0 1.501u 1.1 1.7u 1.1 1.701u 0)
VLO11 lo11src 0 PWL(0 0 1.0u 0 1.001u 1.1 1.2u 1.1 1.201u 0 2.0u 0 2.001u 1.1 2.2u 1.1 2.201u 0)
XRIG11 rig11 pd11 lo11src hi11src lo11 hi11 chg11 chgb11 out11 latchrig supply=1.1
VRIG13 rig13 0 1.3
VPD13 pd13 0 PWL(0 1.3 0.2u 1.3 0.21u 0)
VHI13 hi13src 0 PWL(0 0 0.5u 0 0.501u 1.3 0.7u 1.3 0.701u 0 1.5u 0 1.501u 1.3 1.7u 1.3 1.701u 0)
VLO13 lo13src 0 PWL(0 0 1.0u 0 1.001u 1.3 1.2u 1.3 1.201u 0 2.0u 0 2.001u 1.3 2.2u 1.3 2.201u 0)
XRIG13 rig13 pd13 lo13src hi13src lo13 hi13 chg13 chgb13 out13 latchrig supply=1.3

* stand in for the comparators with short pulses through their output stage
VDDDRV vdddrv 0 {vdd}
VHISRC hisrc 0 PWL(0 0
+ {thi1} 0 {thi1+tsharp} {vdd} {thi1+tpulse} {vdd} {thi1+tpulse+tsharp} 0
+ {thi2} 0 {thi2+tsharp} {vdd} {thi2+tpulse} {vdd} {thi2+tpulse+tsharp} 0
+ {thi3} 0 {thi3+tsharp} {vdd} {thi3+tpulse} {vdd} {thi3+tpulse+tsharp} 0
+ {thi4} 0 {thi4+tsharp} {vdd} {thi4+tpulse} {vdd} {thi4+tpulse+tsharp} 0)
XHIDRV vdddrv hisrc hi compout
VLOSRC losrc 0 PWL(0 0
+ {tlo1} 0 {tlo1+tsharp} {vdd} {tlo1+tpulse} {vdd} {tlo1+tpulse+tsharp} 0
+ {tlo2} 0 {tlo2+tsharp} {vdd} {tlo2+tpulse} {vdd} {tlo2+tpulse+tsharp} 0
+ {tlo3} 0 {tlo3+tsharp} {vdd} {tlo3+tpulse} {vdd} {tlo3+tpulse+tsharp} 0
+ {tlo4} 0 {tlo4+tsharp} {vdd} {tlo4+tpulse} {vdd} {tlo4+tpulse+tsharp} 0)
XLODRV vdddrv losrc lo compout

* place the blocks under test
XBIAS vddbias 0 ib pd pdb ibc ibs vbn bias
XDIV vdddiv 0 pdb y vl vh divider
XCTL vddctl 0 pd pdb lo hi chg chgb clamp pdb out control
XSTEER vddsteer 0 zp zn sense vl chg chgb clamp clamp steer

* stand in for the conveyor, MR diode on IBC, its start-up sense on IBS, Z outputs off in power-down
* The control block takes its own PDB as READY, so the wake timer is left out here.
VIBC ibc ibcload 0
XMR ibcload ibcload 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRS ibs ibcload 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
IZP vdd zp PWL(0 0 {trun} 0 {trun+tedge} {iz} {tpd} {iz} {tpd+tedge} 0)
IZN zn 0 PWL(0 0 {trun} 0 {trun+tedge} {iz} {tpd} {iz} {tpd+tedge} 0)

* copy VBN into one comparator tail unit at Vds=0.2 V
VTAIL tail 0 0.2
XTAIL tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load SENSE with the 10 pF sensor and 1 pF of fixed parasitic
RSENSOR sense sensor 1k
CSENSOR sensor 0 10p
RSENSORLEAK sensor 0 1G
CPARASITIC sense 0 1p

* load OUT
COUT out 0 1p

* hold static copies of steer at the VL and VH levels to read leakage
* ZP and ZN are left free and the clamp open, one pair charging and one discharging
VSENSELOWCHG senselowchg 0 {0.5*vdd}
VSENSEHIGHCHG sensehighchg 0 {0.75*vdd}
VSENSELOWDIS senselowdis 0 {0.5*vdd}
VSENSEHIGHDIS sensehighdis 0 {0.75*vdd}
XLEAKCHGLOW vdd 0 zpcl zncl senselowchg vl vdd 0 0 0 steer
XLEAKCHGHIGH vdd 0 zpch znch sensehighchg vl vdd 0 0 0 steer
XLEAKDISLOW vdd 0 zpdl zndl senselowdis vl 0 vdd 0 0 steer
XLEAKDISHIGH vdd 0 zpdh zndh sensehighdis vl 0 vdd 0 0 steer

.control
save v(vdd) v(pd) v(lo) v(hi) v(chg) v(chgb) v(clamp) v(pdb) v(out)
+ v(sense) v(zp) v(zn) v(y) v(vl) v(vh) v(vbn) v(ibc)
+ i(VDDBIAS) i(VDDDIV) i(VDDCTL) i(VDDSTEER) i(VIBC) i(VTAIL)
+ i(VSENSELOWCHG) i(VSENSEHIGHCHG) i(VSENSELOWDIS) i(VSENSEHIGHDIS)
+ v(lo11) v(hi11) v(chg11) v(chgb11) v(lo13) v(hi13) v(chg13) v(chgb13)
tran 2n 53u 0 20n

* recompute the event times from the supply in use
echo "bench: transient done, measuring"
meas tran m_vdd find v(vdd) at=1u
let trun = 2e-6
let thi1 = trun + 8.5e-6*m_vdd
let tlo1 = thi1 + 3.5e-6*m_vdd
let thi2 = tlo1 + 2.5e-6*m_vdd
let tlo2 = thi2 + 2.5e-6*m_vdd
let tlo4 = tlo2 + 10e-6*m_vdd
let tpd = tlo4 + 3e-6*m_vdd
let tset = tlo1 + 1e-6
let treset = thi1 + 1e-6
let tpdcheck = tpd + 6e-6
let tpdstart = tpd + 8e-6
let tpdstop = tpd + 10e-6
let tinit = trun - 0.5e-6
let tsetwin = tlo2 - 0.1e-6
let tresetwin = thi2 - 0.1e-6
let vmid = 0.5*m_vdd
let vlow = 0.5*m_vdd
let vhigh = 0.75*m_vdd
let vover = 0.8*m_vdd
let vdis = 0.55*m_vdd
let v10 = 0.1*m_vdd
let v90 = 0.9*m_vdd

* sample bias and divider while running
meas tran m_ibc avg i(VIBC) from=$&tlo2 to=$&tlo4
meas tran m_vbn avg v(vbn) from=$&tlo2 to=$&tlo4
meas tran m_tail avg i(VTAIL) from=$&tlo2 to=$&tlo4
meas tran m_y avg v(y) from=$&tlo2 to=$&tlo4
meas tran m_vl avg v(vl) from=$&tlo2 to=$&tlo4
meas tran m_vh avg v(vh) from=$&tlo2 to=$&tlo4

* average supply currents over two periods, and in power-down
meas tran m_ibias avg i(VDDBIAS) from=$&tlo2 to=$&tlo4
meas tran m_idiv avg i(VDDDIV) from=$&tlo2 to=$&tlo4
meas tran m_ictl avg i(VDDCTL) from=$&tlo2 to=$&tlo4
meas tran m_ibias_pd avg i(VDDBIAS) from=$&tpdstart to=$&tpdstop
meas tran m_idiv_pd avg i(VDDDIV) from=$&tpdstart to=$&tpdstop
meas tran m_ictl_pd avg i(VDDCTL) from=$&tpdstart to=$&tpdstop
meas tran m_isteer_pd avg i(VDDSTEER) from=$&tpdstart to=$&tpdstop

* sample control levels after set, reset and power-down
meas tran m_out_set find v(out) at=$&tset
meas tran m_chg_set find v(chg) at=$&tset
meas tran m_chgb_set find v(chgb) at=$&tset
meas tran m_clamp_set find v(clamp) at=$&tset
meas tran m_out_reset find v(out) at=$&treset
meas tran m_chg_reset find v(chg) at=$&treset
meas tran m_chgb_reset find v(chgb) at=$&treset
meas tran m_clamp_reset find v(clamp) at=$&treset
meas tran m_out_pd find v(out) at=$&tpdcheck
meas tran m_chg_pd find v(chg) at=$&tpdcheck
meas tran m_chgb_pd find v(chgb) at=$&tpdcheck
meas tran m_clamp_pd find v(clamp) at=$&tpdcheck
meas tran m_pdb_pd find v(pdb) at=$&tpdcheck
meas tran m_pdb_run find v(pdb) at=$&tset
meas tran m_sense_pd find v(sense) at=$&tinit
meas tran m_vl_pd find v(vl) at=$&tinit
meas tran m_vbn_pd find v(vbn) at=$&tpdstop

* time the latch and the output edges
meas tran m_set_delay trig v(lo) val=$&vmid td=$&tsetwin rise=1 targ v(chgb) val=$&vmid td=$&tsetwin fall=1
meas tran m_reset_delay trig v(hi) val=$&vmid td=$&tresetwin rise=1 targ v(chgb) val=$&vmid td=$&tresetwin rise=1
meas tran m_skew_set trig v(chgb) val=$&vmid td=$&tsetwin fall=1 targ v(chg) val=$&vmid td=$&tsetwin rise=1
meas tran m_skew_reset trig v(chgb) val=$&vmid td=$&tresetwin rise=1 targ v(chg) val=$&vmid td=$&tresetwin fall=1
meas tran m_out_rise trig v(out) val=$&v10 td=$&tresetwin rise=1 targ v(out) val=$&v90 td=$&tresetwin rise=1
meas tran m_out_fall trig v(out) val=$&v90 td=$&tsetwin fall=1 targ v(out) val=$&v10 td=$&tsetwin fall=1

* time set and reset to CHG and CHGB at 1.1 V and 1.3 V, second pulse of each
meas tran m_reset_chgb_11 trig v(hi11) val=0.55 td=1.4u rise=1 targ v(chgb11) val=0.55 td=1.4u rise=1
meas tran m_reset_chg_11 trig v(hi11) val=0.55 td=1.4u rise=1 targ v(chg11) val=0.55 td=1.4u fall=1
meas tran m_set_chgb_11 trig v(lo11) val=0.55 td=1.9u rise=1 targ v(chgb11) val=0.55 td=1.9u fall=1
meas tran m_set_chg_11 trig v(lo11) val=0.55 td=1.9u rise=1 targ v(chg11) val=0.55 td=1.9u rise=1
meas tran m_reset_chgb_13 trig v(hi13) val=0.65 td=1.4u rise=1 targ v(chgb13) val=0.65 td=1.4u rise=1
meas tran m_reset_chg_13 trig v(hi13) val=0.65 td=1.4u rise=1 targ v(chg13) val=0.65 td=1.4u fall=1
meas tran m_set_chgb_13 trig v(lo13) val=0.65 td=1.9u rise=1 targ v(chgb13) val=0.65 td=1.9u fall=1
meas tran m_set_chg_13 trig v(lo13) val=0.65 td=1.9u rise=1 targ v(chg13) val=0.65 td=1.9u rise=1

* sample the switch drops on the first rise and fall
let zpdrop = v(zp) - v(sense)
let zndrop = v(sense) - v(zn)
meas tran m_zp_high find zpdrop when v(sense)=$&vhigh rise=1
meas tran m_zp_over find zpdrop when v(sense)=$&vover rise=1
meas tran m_zp_low find zpdrop when v(sense)=$&vlow rise=1
meas tran m_zn_high find zndrop when v(sense)=$&vhigh fall=1
meas tran m_zn_low find zndrop when v(sense)=$&vdis fall=1

* average the leakage into the held SENSE nodes
meas tran m_leak_low_chg avg i(VSENSELOWCHG) from=$&tlo2 to=$&tlo4
meas tran m_leak_high_chg avg i(VSENSEHIGHCHG) from=$&tlo2 to=$&tlo4
meas tran m_leak_low_dis avg i(VSENSELOWDIS) from=$&tlo2 to=$&tlo4
meas tran m_leak_high_dis avg i(VSENSEHIGHDIS) from=$&tlo2 to=$&tlo4

* report the figures
echo "bench: figures"
let ibc_na = 1e9*m_ibc
let vbn_v = m_vbn
let itail_na = -1e9*m_tail
let y_ratio = m_y/m_vdd
let vl_ratio = m_vl/m_vdd
let vh_ratio = m_vh/m_vdd
let bias_idd_running_ua = -1e6*m_ibias
let divider_idd_running_ua = -1e6*m_idiv
let control_idd_running_ua = -1e6*m_ictl
let bias_idd_pd_na = -1e9*m_ibias_pd
let divider_idd_pd_na = -1e9*m_idiv_pd
let control_idd_pd_na = -1e9*m_ictl_pd
let steer_idd_pd_na = -1e9*m_isteer_pd
let reset_chgb_1v1_ns = 1e9*m_reset_chgb_11
let reset_chg_1v1_ns = 1e9*m_reset_chg_11
let set_chgb_1v1_ns = 1e9*m_set_chgb_11
let set_chg_1v1_ns = 1e9*m_set_chg_11
let reset_chgb_1v3_ns = 1e9*m_reset_chgb_13
let reset_chg_1v3_ns = 1e9*m_reset_chg_13
let set_chgb_1v3_ns = 1e9*m_set_chgb_13
let set_chg_1v3_ns = 1e9*m_set_chg_13
let reset_chgb_shift_ns = reset_chgb_1v1_ns - reset_chgb_1v3_ns
let reset_chg_shift_ns = reset_chg_1v1_ns - reset_chg_1v3_ns
let set_chgb_shift_ns = set_chgb_1v1_ns - set_chgb_1v3_ns
let set_chg_shift_ns = set_chg_1v1_ns - set_chg_1v3_ns
let latch_shift_ns = reset_chgb_shift_ns + set_chgb_shift_ns
let set_delay_ns = 1e9*m_set_delay
let reset_delay_ns = 1e9*m_reset_delay
let chg_skew_set_ns = 1e9*m_skew_set
let chg_skew_reset_ns = 1e9*m_skew_reset
let out_rise_ns = 1e9*m_out_rise
let out_fall_ns = 1e9*m_out_fall
let zp_drop_vh_mv = 1e3*m_zp_high
let zp_drop_over_mv = 1e3*m_zp_over
let zp_drop_vl_mv = 1e3*m_zp_low
let zn_drop_vh_mv = 1e3*m_zn_high
let zn_drop_low_mv = 1e3*m_zn_low
let leak_low_chg_pa = 1e12*m_leak_low_chg
let leak_high_chg_pa = 1e12*m_leak_high_chg
let leak_low_dis_pa = 1e12*m_leak_low_dis
let leak_high_dis_pa = 1e12*m_leak_high_dis
let sense_leak_pa = abs(leak_low_chg_pa)
if abs(leak_high_chg_pa) > sense_leak_pa
  let sense_leak_pa = abs(leak_high_chg_pa)
end
if abs(leak_low_dis_pa) > sense_leak_pa
  let sense_leak_pa = abs(leak_low_dis_pa)
end
if abs(leak_high_dis_pa) > sense_leak_pa
  let sense_leak_pa = abs(leak_high_dis_pa)
end
echo "ibc_na = $&ibc_na"
echo "vbn_v = $&vbn_v"
echo "itail_na = $&itail_na"
echo "y_ratio = $&y_ratio"
echo "vl_ratio = $&vl_ratio"
echo "vh_ratio = $&vh_ratio"
echo "bias_idd_running_ua = $&bias_idd_running_ua"
echo "divider_idd_running_ua = $&divider_idd_running_ua"
echo "control_idd_running_ua = $&control_idd_running_ua"
echo "bias_idd_pd_na = $&bias_idd_pd_na"
echo "divider_idd_pd_na = $&divider_idd_pd_na"
echo "control_idd_pd_na = $&control_idd_pd_na"
echo "steer_idd_pd_na = $&steer_idd_pd_na"
echo "out_set_v = $&m_out_set"
echo "chg_set_v = $&m_chg_set"
echo "chgb_set_v = $&m_chgb_set"
echo "clamp_set_v = $&m_clamp_set"
echo "out_reset_v = $&m_out_reset"
echo "chg_reset_v = $&m_chg_reset"
echo "chgb_reset_v = $&m_chgb_reset"
echo "clamp_reset_v = $&m_clamp_reset"
echo "out_pd_v = $&m_out_pd"
echo "chg_pd_v = $&m_chg_pd"
echo "chgb_pd_v = $&m_chgb_pd"
echo "clamp_pd_v = $&m_clamp_pd"
echo "pdb_pd_v = $&m_pdb_pd"
echo "pdb_running_v = $&m_pdb_run"
echo "sense_pd_v = $&m_sense_pd"
echo "vl_pd_v = $&m_vl_pd"
echo "vbn_pd_v = $&m_vbn_pd"
echo "set_delay_ns = $&set_delay_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "chg_skew_set_ns = $&chg_skew_set_ns"
echo "chg_skew_reset_ns = $&chg_skew_reset_ns"
echo "out_rise_ns = $&out_rise_ns"
echo "reset_chgb_1v1_ns = $&reset_chgb_1v1_ns"
echo "reset_chgb_1v3_ns = $&reset_chgb_1v3_ns"
echo "reset_chgb_shift_ns = $&reset_chgb_shift_ns"
echo "set_chgb_1v1_ns = $&set_chgb_1v1_ns"
echo "set_chgb_1v3_ns = $&set_chgb_1v3_ns"
echo "set_chgb_shift_ns = $&set_chgb_shift_ns"
echo "reset_chg_1v1_ns = $&reset_chg_1v1_ns"
echo "reset_chg_1v3_ns = $&reset_chg_1v3_ns"
echo "reset_chg_shift_ns = $&reset_chg_shift_ns"
echo "set_chg_1v1_ns = $&set_chg_1v1_ns"
echo "set_chg_1v3_ns = $&set_chg_1v3_ns"
echo "set_chg_shift_ns = $&set_chg_shift_ns"
echo "latch_shift_ns = $&latch_shift_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "zp_drop_vh_mv = $&zp_drop_vh_mv"
echo "zp_drop_over_mv = $&zp_drop_over_mv"
echo "zp_drop_vl_mv = $&zp_drop_vl_mv"
echo "zn_drop_vh_mv = $&zn_drop_vh_mv"
echo "zn_drop_low_mv = $&zn_drop_low_mv"
echo "leak_low_chg_pa = $&leak_low_chg_pa"
echo "leak_high_chg_pa = $&leak_high_chg_pa"
echo "leak_low_dis_pa = $&leak_low_dis_pa"
echo "leak_high_dis_pa = $&leak_high_dis_pa"
echo "sense_leak_pa = $&sense_leak_pa"
.endc

.end
