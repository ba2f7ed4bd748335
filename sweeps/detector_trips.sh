#!/usr/bin/env bash
# supply detector trips
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/detector-trips
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
mkdir -p "$out"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/.spiceinit"

# list each crossing as name, process, resistor and capacitor corner, temperature
crossings=(
    "slow ss high 0"
    "slow_rc_low ss low 0"
    "slow_rc_typical ss typical 0"
    "typical tt typical 27"
    "typical_rc_low tt low 27"
    "typical_rc_high tt high 27"
    "fast ff low 70"
    "fast_rc_high ff high 70"
    "fast_rc_typical ff typical 70"
)

# write the kit header as the sign-off's run.sp has it
header() {
    local process=$1 rc=$2 temp=$3 parameter=$2
    [ "$rc" = typical ] && parameter=nom
    cat <<EOF
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$process.spice
.include $kit/continuous/parameters_res_$parameter.spice
.include $kit/continuous/parameters_cap_$parameter.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$process.spice
.include $kit/corners/$process/specialized_cells.spice
.include $kit/rescap/res_${rc}__cap_${rc}.spice
.include $kit/rescap/res_${rc}__cap_${rc}__lin.spice
.option seed=1
.temp $temp
EOF
}

# sweep the supply 0 to 1.3 V and back over 2 ms each way, PD low, then hold PD high at 1.3 V
# At 0.65 mV/us the detector's own lag of about 1 us moves a trip by under 1 mV.
deck() {
    cat <<EOF
.include ../../cells/supply_detector.spice
vsupply vdd 0 pwl(0 0 2m 1.3 4m 0 4.001m 1.3 4.1m 1.3)
vpd pd 0 pwl(0 0 4.001m 0 4.002m 1.3)
xdetector vdd 0 pd low supply_detector
bhalf half 0 v=v(vdd)/2
.save v(vdd) v(low) v(half) i(vsupply)
.tran 1u 4.1m 0 1u
.meas tran rising_trip_v find v(vdd) when v(low)=v(half) fall=1
.meas tran falling_trip_v find v(vdd) when v(low)=v(half) rise=1 from=2m
.meas tran hysteresis_mv param='(rising_trip_v - falling_trip_v)*1e3'
.meas tran low_at_300mv find v(low) when v(vdd)=0.3 rise=1
.meas tran supply_1v2 avg i(vsupply) from=1.8415m to=1.8507m
.meas tran current_1v2_na param='-supply_1v2*1e9'
.meas tran supply_1v3 avg i(vsupply) from=1.995m to=2m
.meas tran current_1v3_na param='-supply_1v3*1e9'
.meas tran supply_pd avg i(vsupply) from=4.05m to=4.1m
.meas tran powerdown_1v3_na param='-supply_pd*1e9'
.end
EOF
}

# write one deck a crossing
for crossing in "${crossings[@]}"; do
    read -r name process rc temp <<< "$crossing"
    { echo "* supply detector trips at $name"; header "$process" "$rc" "$temp"; deck; } > "$out/$name.sp"
done

# run them two at a time
for crossing in "${crossings[@]}"; do
    echo "${crossing%% *}"
done | xargs -P 2 -I NAME bash -c "echo 'running NAME'; cd $out && ngspice -b NAME.sp > NAME.log 2>&1 || echo 'FAILED NAME (see $out/NAME.log)'"

# print the figures of every crossing
for crossing in "${crossings[@]}"; do
    name=${crossing%% *}
    printf '%-16s' "$name"
    grep -E '^(rising_trip_v|falling_trip_v|hysteresis_mv|low_at_300mv|current_1v2_na|current_1v3_na|powerdown_1v3_na) ' \
        "$out/$name.log" | awk '{ printf " %s=%.4g", $1, $3 }'
    echo
done
