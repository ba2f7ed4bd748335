* bench fixture around the macro
* supply, bias current from its own supply, sensor, output load, power-down drive

vsupply vdd 0 {vdd}
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg

xdut vdd 0 ib pd sense out pitcap

* sensor source impedance
.param rseries=1k rleakage=1g
rsensor sense sensor {rseries}
csensor sensor 0 {csense}
rleak sensor 0 {rleakage}

cout out 0 1p
rpd pddrive pd 1k

* Integration accuracy for the whole macro. At the default reltol of 1e-3 the
* trapezoidal rule took 4 to 5 ns steps across a comparator edge, and in one such
* step Newton landed the latch in its other state with no input set (note on the
* false latch flip from a long time step).
.option reltol=1e-4
