* fixed capacitance on SENSE for the period model
.include ../cells/pitcap.spice
.param vdd=1.2

* supply, bias current and the output load
vsupply vdd 0 {vdd}
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vpd pd 0 0
xdut vdd 0 ib pd sense out pitcap
cout out 0 1p

* SENSE held mid-window with no sensor, the latch discharging
* While charging, ZP and its switch ride on SENSE too, and the switched conveyor
* currents of the model already carry that charge.
vsense sense 0 dc {0.625*vdd} ac 1
.nodeset v(xdut.xcontrol.q)=0

.control
op
ac lin 3 0.5meg 2meg
let model_cp_pf = -imag(i(vsense)[1]) / (2 * pi * 1e6) * 1e12
print model_cp_pf
.endc
.end
