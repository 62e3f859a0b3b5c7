#!/usr/bin/env bash
# Compiles and runs one of ctrl's Icarus benches against rtl/ctrl.sv of the tree it is run in
# (the project's root), in $SIGNOFF_DIR when signoff runs it (build/tb/NAME otherwise):
#   bash rtl/tb/run.sh ctrl_tb          the self-checking bench: prints failures = N
#   bash rtl/tb/run.sh ctrl_reset_tb    the reset test: prints unknown_outputs = N
# A compile error, a run error or a missing result line exits non-zero: a bench that could
# not run is never read as a pass.
set -euo pipefail
name="${1:?usage: run.sh ctrl_tb|ctrl_reset_tb}"
case "$name" in
    ctrl_tb)       figure=failures ;;
    ctrl_reset_tb) figure=unknown_outputs ;;
    *) echo "run.sh: unknown bench $name" >&2; exit 2 ;;
esac
root="$(pwd)"
out="${SIGNOFF_DIR:-build/tb/$name}"
mkdir -p "$out"
command -v iverilog >/dev/null || { echo "run.sh: iverilog is not installed" >&2; exit 1; }
# the bench first: its `timescale then holds for ctrl too
iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" -s "$name" "$root/rtl/tb/$name.sv" "$root/rtl/ctrl.sv" \
    2>&1 | tee "$out/compile.log"
vvp -n "$out/$name.vvp" 2>&1 | tee "$out/sim.log"
# Icarus exits 0 after some run-time errors: the result line must be there, once, and last.
last="$(grep -v -e '^\s*$' -e '^[^ ]*: \$finish called at ' "$out/sim.log" | tail -n 1)"
if ! [[ "$last" =~ ^$figure\ =\ [0-9]+$ ]] || [ "$(grep -c "^$figure = " "$out/sim.log")" != 1 ]; then
    echo "run.sh: $name ended without one '$figure = N' line last" >&2
    exit 1
fi
if grep -qiE '^(ERROR|FATAL|VVP error)|: error:' "$out/sim.log"; then
    echo "run.sh: $name reported a run-time error" >&2
    exit 1
fi
