#!/bin/sh
# Build the decoder testbench from source and run it.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=$root/build/decoder_bench
mkdir -p "$out"

# The kit's cell models trip Icarus's "ifnone" warning on every cell, so
# those lines are dropped and everything else is shown.
iverilog -g2012 -I "$root/rtl" -s decoder_tb -o "$out/decoder_tb.vvp" \
    "$root/rtl/tarseq_decoder.sv" "$root/model/tarseq_model.sv" "$root/benches/decoder_tb.sv" \
    "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" >"$out/compile.log" 2>&1
status=$?
grep -v "sorry: ifnone with an edge-sensitive path" "$out/compile.log" >&2
if [ $status -ne 0 ]; then
    echo "decoder_bench: compile failed" >&2
    exit 1
fi

# Runs
# The model takes one parameter file a run, so the load-line check with
# nonzero conductances is a second, short run of the same build.
simulate() {
    log=$out/$1.log
    shift
    vvp -n "$out/decoder_tb.vvp" "$@" >"$log" 2>&1
    status=$?
    grep -v "^failures = \|^unknown_outputs = " "$log"
    if [ $status -ne 0 ]; then
        echo "decoder_bench: simulation failed, see $log" >&2
        exit 1
    fi
    if ! grep -q "^failures = [0-9]" "$log" || ! grep -q "^unknown_outputs = [0-9]" "$log"; then
        echo "decoder_bench: result lines missing in $log" >&2
        exit 1
    fi
}

simulate sweep +model_parameters="$root/tests/cases/model_distinct_cells.txt"
simulate load_line +model_parameters="$root/tests/cases/model_conductance.txt" +load_line

# Totals over both runs
for name in failures unknown_outputs; do
    cat "$out/sweep.log" "$out/load_line.log" |
        awk -v name="$name" '$1 == name && $2 == "=" { total += $3 } END { print name " = " total }'
done
