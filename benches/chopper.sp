* ccii chopper: the second stage's inputs follow D1 and D2 in turn
.include ../cells/bias.spice
.include ../cells/ccii.spice
.include ../cells/rx.spice
.include ../cells/ccii_wells.spice
.param vdd=1.2

* supplies and bias current
vsupply vdd 0 {vdd}
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias vdd 0 ib pd pdb ibc ibs vbn bias

* loop open, Y at its tap voltage and XF 10 mV below it
vy y 0 {0.15*vdd}
vxf xf 0 {0.15*vdd-0.01}
xdut vdd 0 ibc ibs y x xf zp zn pd pdb chop vbn ccii
xrx x 0 rx
xwells vdd 0 y xf ccii_wells
vzp zp 0 {0.625*vdd}
vzn zn 0 {0.625*vdd}

* chop input, high then low
vchop chop 0 dc {vdd}

.control
op
let gate9_high = v(xdut.g9)
let gate10_high = v(xdut.g10)
let split_high = v(xdut.d1) - v(xdut.d2)
alter vchop dc=0
op

* share of the first-stage output that the second stage's gates swap, 100% when both change sides
let split = (op1.split_high + v(xdut.d1) - v(xdut.d2)) / 2
let chop_swap_pct = ((op1.gate9_high - v(xdut.g9)) - (op1.gate10_high - v(xdut.g10))) / (2 * split) * 100
print split chop_swap_pct
.endc
.end
