#!/bin/sh
# apc_ctrl through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2), slow and fast corners.
# Builds in build/flow (outside the sources) and prints the routed design's figures:
#   setup_slack_ns = X   hold_slack_ns = Y   (worst over slow and fast, 5% derate)   route_violations = N
# Exits non-zero if the flow fails or a figure can't be read.
set -eu
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK="$ROOT/build/flow"
rm -rf "$WORK"
mkdir -p "$WORK"
export TMPDIR=/tmp
NPROC=$(nproc)
NUM_CORES=$(( NPROC < 2 ? NPROC : 2 ))      # shared machine: at most 2
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" APC_ROOT="$ROOT" \
    NUM_CORES="$NUM_CORES" finish > "$WORK/flow.log" 2>&1 || {
    tail -40 "$WORK/flow.log"; echo "flow failed" >&2; exit 1; }
R="$WORK/results/ihp-sg13g2/apc_ctrl/base"
test -f "$R/6_final.odb" || { echo "no 6_final.odb" >&2; exit 1; }
# Worst slacks of the routed design, each corner timed alone with its extracted parasitics.
WORK="$WORK" openroad -no_init -exit "$ROOT/flow/report.tcl" > "$WORK/report.log" 2>&1 || {
    cat "$WORK/report.log"; echo "timing report failed" >&2; exit 1; }
python3 - "$WORK" <<'PY'
import sys, re, pathlib
w = pathlib.Path(sys.argv[1])
text = (w / "report.log").read_text()
setup = [float(x) for x in re.findall(r"^setup_slack_ns_\w+ = (\S+)$", text, re.M)]
hold = [float(x) for x in re.findall(r"^hold_slack_ns_\w+ = (\S+)$", text, re.M)]
if len(setup) != 2 or len(hold) != 2:
    sys.exit("flow: expected slow and fast slacks, got %s %s" % (setup, hold))
import json
# Detailed-route violations: the router's own count, and the violations listed in its DRC report.
metrics = json.loads((w / "logs/ihp-sg13g2/apc_ctrl/base/5_2_route.json").read_text())
drc_rpt = (w / "reports/ihp-sg13g2/apc_ctrl/base/5_route_drc.rpt").read_text()
viol = max(int(metrics["detailedroute__route__drc_errors"]), drc_rpt.count("violation type"))
print("setup_slack_ns = %.3f" % min(setup))
print("hold_slack_ns = %.3f" % min(hold))
print("route_violations = %d" % viol)
PY
