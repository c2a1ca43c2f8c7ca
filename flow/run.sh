#!/usr/bin/env bash
# Runs the stock OpenROAD flow on aaf_ctrl and prints its routed figures.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n ${SIGNOFF_DIR:-} ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# abc hangs where TMPDIR is long
export TMPDIR=/tmp

# Every run starts from synthesis because the flow does not track its configuration.
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# one thread, because benches run beside the flow
log=$work/flow.log
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "flow failed, log in $log" >&2
  exit 1
fi

# Figures from the flow's metrics. The slacks are the worst over both corners.
metrics=$work/logs/ihp-sg13g2/aaf_ctrl/base
python3 - "$metrics" <<'PYTHON'
import json
import math
import sys

folder = sys.argv[1]
figures = [
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors", "d"),
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws", ".4f"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws", ".4f"),
]

failed = False
for name, file_name, key, form in figures:
    path = f"{folder}/{file_name}"
    try:
        with open(path) as handle:
            value = json.load(handle)[key]
        value = float(value)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"{name}: cannot read {key} from {path} ({error})", file=sys.stderr)
        failed = True
        continue
    # An unconstrained design reports a slack of 1e30, which is no figure.
    if not math.isfinite(value) or abs(value) >= 1e20:
        print(f"{name}: {key} in {path} is {value}", file=sys.stderr)
        failed = True
        continue
    if form == "d":
        if value != int(value):
            print(f"{name}: {key} in {path} is not a count ({value})", file=sys.stderr)
            failed = True
            continue
        value = int(value)
    print(f"{name} = {value:{form}}")

sys.exit(1 if failed else 0)
PYTHON
