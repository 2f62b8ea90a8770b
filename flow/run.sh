#!/bin/sh
# Logic flow run
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Check the tools
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no flow Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

flow() {
    make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" \
        FLOW_VARIANT=base \
        "$@"
}

# Clear the last run
# The stock flow does not track config.mk or the SDC, so an old result could
# otherwise survive a change to either.
echo "run.sh: clearing the last run in $out"
flow clean_all > /dev/null

# Run the stock flow from RTL to the final layout
echo "run.sh: flow of tetcap_logic into $out"
flow finish
echo "run.sh: results in $out/results/sky130hd/tetcap_logic/base"
