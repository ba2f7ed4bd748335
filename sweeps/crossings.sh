#!/usr/bin/env bash
# pitcap crossings
set -euo pipefail
cd "$(dirname "$0")/.."

benches=${BENCHES:-"ccii loop comparator blocks osc wakeup"}
jobs=${JOBS:-4}
out=build/crossings
mkdir -p "$out"

# list each crossing as corner and optional supply
crossings=(
    "slow 1.1"
    "slow 1.3"
    "fast 1.1"
    "slow_rc_low -"
    "fast_rc_high -"
    "typical_rc_low -"
    "typical_rc_high -"
)

# run every bench at every crossing, one ngspice thread a run
for bench in $benches; do
    for crossing in "${crossings[@]}"; do
        echo "$bench $crossing"
    done
done | xargs -P "$jobs" -L 1 bash -c '
    bench=$0 corner=$1 supply=$2
    tag=$bench-$corner
    at=()
    if [ "$supply" != "-" ]; then
        tag=$tag-$supply
        at=(--at vdd=$supply)
    fi
    echo "running $tag"
    if signoff sim sweeps/crossings.toml "$bench" --corner "$corner" "${at[@]}" --samples 0 \
        --out build/crossings/$tag >build/crossings/$tag.log 2>&1; then
        echo "done $tag"
    else
        echo "FAILED $tag (see build/crossings/$tag.log)"
    fi
'

# print the judged rows of every run
grep -H "^row " "$out"/*.log || true
