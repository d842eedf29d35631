#!/usr/bin/env bash
# Crossing runs

set -u
cd "$(dirname "$0")/.."
corners="ff_hot_low ff_cold_high ss_cold_high ss_bcs ff_wcs"
benches="ac stability startup pd wake cm trim"
out=build/crossings
mkdir -p "$out"
failed=""

# Run one bench once at one crossing, without mismatch
# A missed row is a figure to record; a run that printed no figure failed.
run_bench() {
    local bench=$1 corner=$2
    shift 2
    local log="$out/${bench}_${corner}.log"
    signoff sim benches/crossings.toml "$bench" --corner "$corner" --samples 0 "$@" \
        --out "$out/${bench}_${corner}" > "$log" 2>&1
    local status=$?
    grep -E "^($bench|row) " "$log"
    if ! grep -qE "^$bench $corner" "$log"; then
        echo "   no figures (exit $status), see $log"
        failed="$failed ${bench}@${corner}"
    fi
}

# Run each bench at each crossing
for corner in $corners; do
    for bench in $benches; do
        echo "== $bench at $corner"
        run_bench "$bench" "$corner"
    done
done

# Read the input cascodes' Vdsat on the schematic at each crossing
for corner in $corners; do
    echo "== cascode at $corner (schematic)"
    run_bench cascode "$corner" --schematic
done

if [ -n "$failed" ]; then
    echo "runs that printed no figures:$failed"
    exit 1
fi
echo "every crossing run printed its figures; logs in $out"
