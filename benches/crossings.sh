#!/usr/bin/env bash
# Shortest bench of each block at the corner crossings, four runs at a time
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/crossings
mkdir -p "$out"

jobs=()
for corner in fast_hot_low slow_cold_high slow_cold_split slow_bcs fast_wcs slow_hot_wcs; do
    for bench in full_scale output_resistance stress; do
        jobs+=("crossings/tarseq.toml $bench $corner")
    done
    jobs+=("crossings/msb_sources.toml unit_error $corner")
done

# Settling needs the whole converter, so only the passive and R10 crossings run it
for corner in slow_bcs fast_wcs slow_hot_wcs; do
    jobs+=("crossings/tarseq.toml function $corner")
done

run() {
    set -- $1
    signoff sim "$1" "$2" --corner "$3" --out "build/crossings/$3-$2" > "build/crossings/$3-$2.log" 2>&1
    echo "$3 $2: exit $?"
}
export -f run
printf '%s\n' "${jobs[@]}" | xargs -P 4 -I{} bash -c 'run "{}"'

summary="$out/summary.txt"
{
    echo "commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with local changes')"
    for log in "$out"/*.log; do
        grep -hE "^((full_scale|output_resistance|stress|unit_error|function) |row |.*Error)" "$log" \
            || echo "$(basename "$log" .log): no figures, see $log"
    done
} > "$summary"
cat "$summary"
