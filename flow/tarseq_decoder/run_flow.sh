#!/bin/sh
# Run the stock OpenROAD flow on the decoder into one folder.
set -eu

if [ $# -lt 1 ]; then
    echo "usage: $0 OUT [TARGET]" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

mkdir -p "$1"
out=$(cd "$1" && pwd)
target=${2:-finish}

# Every run starts from synthesis, because ORFS tracks no change of the
# configuration or the constraints.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# Make runs from the output folder, so that no tool writes beside the flow
cd "$out"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" FLOW_VARIANT=base \
    "$target"
