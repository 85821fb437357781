#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "pnr: no ORFS Makefile in $FLOW_HOME" >&2
    exit 1
fi

# emptied first, because make would reuse the stages of an older run
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$(cd "$SIGNOFF_DIR" && pwd)/orfs"
else
    work="$root/build/flow/orfs"
fi
rm -rf "$work"
mkdir -p "$work"
log="$work/flow.log"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "pnr: the flow failed, see $log" >&2
    exit 1
fi
echo "pnr: flow finished in $(( $(date +%s) - start )) s, log in $log"

results="$work/results/sky130hd/ldo_cal/base"
reports="$work/reports/sky130hd/ldo_cal/base"
logs="$work/logs/sky130hd/ldo_cal/base"

# the clock gate must survive the flow and every register must see a clock
if ! grep -q 'sky130_fd_sc_hd__dlclkp_[0-9]* clock_gate' "$results/6_final.v"; then
    echo "pnr: the clock gate is missing from the routed netlist" >&2
    exit 1
fi
if [ ! -f "$reports/6_check_setup.rpt" ]; then
    echo "pnr: no constraint check report" >&2
    exit 1
fi
if [ -s "$reports/6_check_setup.rpt" ]; then
    cat "$reports/6_check_setup.rpt" >&2
    echo "pnr: the constraint check found unclocked or unconstrained pins" >&2
    exit 1
fi

python3 scripts/flow_figures.py --reports "$reports" --logs "$logs"
