#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_flow.sh    Trim register through the stock OpenROAD flow
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
NUM_CORES=${NUM_CORES:-3}

# yosys-abc hangs where TMPDIR is a long path
export TMPDIR=/tmp

# tools from the PATH, as the flow's own install folder is empty
for tool in openroad yosys sta make; do
    command -v "$tool" > /dev/null || { echo "run_flow: $tool is not on the PATH" >&2; exit 1; }
done

# ---- run -----------------------------------------------------------------------
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$SECONDS
status=0
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/trim_reg/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$NUM_CORES" \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" OPENSTA_EXE="$(command -v sta)" \
    finish > "$work/flow.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow: the flow stopped with exit $status (log $work/flow.log)" >&2
    exit "$status"
fi
echo "run_flow: finished in $((SECONDS - start)) s, results in $work/results/sky130hd/trim_reg/base" >&2
