#!/bin/sh
# Logic bench of apc_ctrl: builds the self-checking Icarus bench and runs it.
# Prints "failures = N" and "unknown_outputs = N"; exits non-zero if Icarus fails to build or run,
# or if the bench does not print both figures (a check that can't run fails).
set -eu
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT="$ROOT/build/logic"
mkdir -p "$OUT"
iverilog -g2012 -Wall -o "$OUT/tb_apc_ctrl.vvp" -s tb_apc_ctrl \
    "$ROOT/rtl/apc_ctrl.sv" "$ROOT/benches/logic/tb_apc_ctrl.sv"
vvp -n "$OUT/tb_apc_ctrl.vvp" > "$OUT/run.log"
cat "$OUT/run.log"
grep -q '^failures = [0-9][0-9]*$' "$OUT/run.log" || { echo "logic bench: no failures figure" >&2; exit 1; }
grep -q '^unknown_outputs = [0-9][0-9]*$' "$OUT/run.log" || { echo "logic bench: no unknown_outputs figure" >&2; exit 1; }
