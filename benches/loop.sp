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
xdut vdd 0 ibc ibs y x xf zp zn pd pdb chop vbn ccii
xrx x 0 rx
xwells vdd 0 y xf ccii_wells

* chopper held in one state for each small-signal run
vchop chop 0 dc {vdd}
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

* chop high: voltage injection, then current injection
alter vinject acmag=1
ac dec 20 10 100meg
let vsent = v(xf)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 100meg

* combine both runs into the loop gain
let tv = -(ac1.vsent + 1) / ac1.vsent
let ti = -i(vinject) / (1 + i(vinject))
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = cph(loopgain) * 180 / pi
meas ac unity_hz when gain_db=0 cross=1
meas ac phase_unity find phase_deg at=unity_hz
let margin = 180 + phase_unity
let dc_gain = gain_db[0]

* chop low, the same two runs
alter vchop dc=0
alter iinject acmag=0
alter vinject acmag=1
ac dec 20 10 100meg
let vsent = v(xf)
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 100meg
let tv = -(ac3.vsent + 1) / ac3.vsent
let ti = -i(vinject) / (1 + i(vinject))
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = cph(loopgain) * 180 / pi
meas ac unity_hz when gain_db=0 cross=1
meas ac phase_unity find phase_deg at=unity_hz
let margin = 180 + phase_unity
let dc_gain = gain_db[0]

* each chop state, and the worse of the two
let phase_margin_high_deg = ac2.margin
let phase_margin_low_deg = ac4.margin
let phase_margin_deg = phase_margin_high_deg
if phase_margin_low_deg < phase_margin_deg
  let phase_margin_deg = phase_margin_low_deg
end
let dc_gain_db = ac2.dc_gain
if ac4.dc_gain < dc_gain_db
  let dc_gain_db = ac4.dc_gain
end
let unity_gain_mhz = ac2.unity_hz / 1e6
if ac4.unity_hz / 1e6 > unity_gain_mhz
  let unity_gain_mhz = ac4.unity_hz / 1e6
end
print dc_gain_db unity_gain_mhz phase_margin_high_deg phase_margin_low_deg phase_margin_deg
.endc
.end
