* pitcap period jitter at 10 pF, estimated from .noise
* Only the noise of the two output currents is counted. Comparator and tap
* noise are left out, so the estimate is a lower bound. The jitter_sources
* bench adds them and splits the estimate by source.
.include ../cells/bias.spice
.include ../cells/divider.spice
.include ../cells/ccii.spice
.include ../cells/rx.spice
.param vdd=1.2

vsupply vdd 0 dc {vdd} ac 1
vibsupply ibsupply 0 {vdd}
iib ibsupply ib 200n
rib ibsupply ib 100meg
vpd pd 0 0
vpdb pdb 0 {vdd}

xbias vdd 0 ib pd pdb ibc ibs vbn bias
xdivider vdd 0 pdb y vl vh divider
xccii vdd 0 ibc ibs y x x zp zn pd pdb vdd vbn ccii
xrx x 0 rx

* hold both outputs mid-window through noiseless loads
rzp zp zpbias 10k noisy=0
rzn zn znbias 10k noisy=0
vzp zpbias 0 {0.625*vdd}
vzn znbias 0 {0.625*vdd}

.control
op
let jitter_current_ua = i(vzp) * 1e6
let jitter_supply_v = v(vdd)
echo "jitter_current_ua = $&jitter_current_ua"
echo "jitter_load_ohm = 10000"
echo "jitter_supply_v = $&jitter_supply_v"

* output noise of each current across its load
noise v(zp) vsupply dec 20 10 100meg
setplot noise1
wrdata noise_zp.txt onoise_spectrum
noise v(zn) vsupply dec 20 10 100meg
setplot noise3
wrdata noise_zn.txt onoise_spectrum
.endc
.end
