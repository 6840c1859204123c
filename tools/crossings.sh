#!/bin/sh
# Block benches at the crossings of the ranges
set -eu
cd "$(dirname "$0")/.."
out=build/crossings
benches="${CROSSING_BENCHES:-dac_block ota_block limiter_block drivers ramp}"
mkdir -p "$out"

# list the runs, one a line
: > "$out/runs.txt"
for bench in $benches; do
    echo "crossings/servo_crossings.toml $bench slow vdd=3.6 $bench.slow_3v6" >> "$out/runs.txt"
    echo "crossings/servo_crossings.toml $bench fast vdd=2.7 $bench.fast_2v7" >> "$out/runs.txt"
    for corner in ss_bcs ff_wcs sf_hot fs_hot; do
        echo "crossings/servo_crossings.toml $bench $corner - $bench.$corner" >> "$out/runs.txt"
    done
done

# run them four at a time, one ngspice thread each
echo "running $(wc -l < "$out/runs.txt") crossing runs"
xargs -P 4 -L 1 sh -c '
    config=$0 bench=$1 corner=$2 at=$3 name=$4
    if [ "$at" = "-" ]; then set -- ; else set -- --at "$at"; fi
    signoff sim "$config" "$bench" --corner "$corner" "$@" --out "build/crossings/$name" \
        > "build/crossings/$name.log" 2>&1 || true
    echo "$name: $(head -n 1 "build/crossings/$name.log")"
' < "$out/runs.txt"
