#!/usr/bin/env bash
# ==============================================================================
# run.sh  Places and routes rastia_ctrl with the stock OpenROAD flow
# ==============================================================================
set -u

cd "$(dirname "$0")/.."
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}

# The work folder stays relative, so that a copy of the project builds in its own build/.
work=build/flow
stage=$work/logs/ihp-sg13g2/rastia_ctrl/base
reports=$work/reports/ihp-sg13g2/rastia_ctrl/base

rm -rf "$work"
mkdir -p "$work"
log=${SIGNOFF_DIR:-$work}/flow.log

# ---------------------------------------------------------------- flow
# The flow's lvs target fails as installed, so the run stops at finish.
start=$(date +%s)
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" finish \
        > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "run.sh: the flow failed, see $log" >&2
    exit 1
fi
echo "flow run took $(( $(date +%s) - start )) s"

# ---------------------------------------------------------------- figures
python3 -m rastia.flow "$stage" "$reports"
