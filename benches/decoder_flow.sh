#!/bin/sh
# Route the decoder with the stock OpenROAD flow and time it at the slow and fast corners.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
flow=$root/flow/tarseq_decoder
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/tarseq_decoder
design=ihp-sg13g2/tarseq_decoder/base
results=$work/results/$design
logs=$work/logs/$design
reports=$work/reports/$design
liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
    echo "decoder_flow: $*" >&2
    exit 1
}

# Flow
mkdir -p "$out"
"$flow/run_flow.sh" "$work" >"$out/flow.log" 2>&1 || {
    tail -n 30 "$out/flow.log" >&2
    fail "the flow failed, see $out/flow.log"
}
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Routing
# The router's report lists every violation left after its last iteration,
# and its log closes each iteration with the count.
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no report from the detailed router"
reported=$(grep -c "violation type" "$drc_report")
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in the detailed router's log"
[ "$reported" -eq "$logged" ] ||
    fail "the router's report lists $reported violations and its log $logged"

# Timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    corner_reports=$out/timing_$corner
    mkdir -p "$corner_reports"
    DECODER_RESULTS=$results DECODER_LIBERTY=$lib DECODER_SDC=$flow/tarseq_decoder.sdc \
        DECODER_REPORTS=$corner_reports \
        openroad -no_init -no_splash -threads 1 -exit "$flow/corner_timing.tcl" \
        >"$corner_reports/sta.log" 2>&1 || {
        tail -n 20 "$corner_reports/sta.log" >&2
        fail "timing at the $corner corner failed"
    }
    for check in setup hold; do
        value=$(awk -v name="corner_${check}_slack_ns" '
            $1 == name && $2 ~ /^-?[0-9]+\.[0-9]+$/ { value = $2; found++ }
            END { if (found == 1) print value }' "$corner_reports/sta.log")
        [ -n "$value" ] || fail "no $check slack at the $corner corner"
        eval "${check}_$corner=\$value"
    done
done

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "route_violations = $logged"
