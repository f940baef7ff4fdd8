#!/usr/bin/env bash
# ==============================================================================
# sim.sh  Compiles and runs a testbench of rastia_ctrl with Icarus
# ==============================================================================
set -u

case "${1:-}" in
    bench) top=rastia_ctrl_tb;       figure=failures ;;
    reset) top=rastia_ctrl_reset_tb; figure=unknowns ;;
    *)     echo "usage: rtl/sim.sh bench|reset" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
log=$out/$top.log

# ---------------------------------------------------------------- compile
if ! iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" \
        "$root/rtl/rastia_ctrl.sv" "$root/tests/logic/$top.sv" > "$out/$top.compile.log" 2>&1; then
    cat "$out/$top.compile.log" >&2
    echo "sim.sh: $top does not compile" >&2
    exit 1
fi

# ---------------------------------------------------------------- run
vvp -n "$out/$top.vvp" > "$log" 2>&1
status=$?
cat "$log"
if [ $status -ne 0 ]; then
    echo "sim.sh: $top stopped with status $status" >&2
    exit 1
fi

# The figure must be the last 'name = value' line, and an integer.
last=$(grep -E '^[A-Za-z_]+ = ' "$log" | tail -n 1)
if ! [[ "$last" =~ ^$figure\ =\ [0-9]+$ ]]; then
    echo "sim.sh: $top printed no '$figure = N' as its last figure (last: '${last}')" >&2
    exit 1
fi
