* ccii conveyor loop gain, double injection between X and XF
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/ccii.spice
.include ../cells/rx.spice
.include ../cells/ccii_wells.spice
.param vdd=1.2 csense=2p

* supplies and bias current
vsupply vdd 0 {vdd}
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias and divider
xbias vdd 0 ib pd pdb ibc ibs vbn bias
xdivider vdd 0 pdb y vl vh divider

* conveyor and its well junctions, with the loop broken between X and XF
xdut vdd 0 ibc ibs y x xf zp zn pd pdb ccii
xrx x 0 rx
xwells vdd 0 y xf ccii_wells
vinject x xf dc 0 ac 0
iinject 0 xf dc 0 ac 0

* Z outputs on csense, held at 0.625 VDD below 1 kHz
* The 1 kH chokes only set the operating point and are open over the loop band.
ezphold zphold 0 vdd 0 0.625
lzp zphold zp 1k
czp zp 0 {csense}
eznhold znhold 0 vdd 0 0.625
lzn znhold zn 1k
czn zn 0 {csense}

.control
save v(xf) i(vinject)

* voltage injection
alter vinject acmag=1
ac dec 20 10 100meg
let vsent = v(xf)
let ireturn = i(vinject)

* current injection
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 100meg

* combine both runs into the loop gain
let tv = -(ac1.vsent + 1) / ac1.vsent
let ti = -i(vinject) / (1 + i(vinject))
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = cph(loopgain) * 180 / pi
let dc_gain_db = gain_db[0]
meas ac unity_hz when gain_db=0 cross=1
meas ac phase_unity find phase_deg at=unity_hz
let unity_gain_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + phase_unity
print dc_gain_db unity_gain_mhz phase_margin_deg
.endc
.end
