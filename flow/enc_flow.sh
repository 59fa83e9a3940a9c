#!/usr/bin/env bash
# enc_flow: tusfold_encoder through the stock OpenROAD flow (ORFS, $FLOW_HOME) for ihp-sg13g2, with
# flow/config.mk and flow/constraint.sdc, in a work folder of its own ($SIGNOFF_DIR when set, else
# build/enc_flow). Prints the worst setup and hold slack over the slow and fast corners from the
# final report (6_report.json, the metrics of the step that writes 6_finish.rpt) and the violations
# left by detailed routing (5_2_route.json, checked against 5_route_drc.rpt).
# Exits non-zero if the flow fails or a figure can't be read.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
dir="${SIGNOFF_DIR:-$root/build/enc_flow}"
: "${FLOW_HOME:?enc_flow: FLOW_HOME is not set}"
mkdir -p "$dir"
cd "$dir"
began=$(date +%s)

# A fresh run: make would otherwise keep results from an older RTL or configuration.
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" ENC_ROOT="$root" \
  WORK_HOME="$dir" NUM_CORES="$(nproc)" finish > flow.log 2>&1 \
  || { tail -40 flow.log >&2; echo "enc_flow: the flow failed (flow.log)" >&2; exit 1; }

reports="$dir/reports/ihp-sg13g2/tusfold_encoder/base"
metrics="$dir/logs/ihp-sg13g2/tusfold_encoder/base"
for corner in slow fast; do
  grep -q "^read_liberty -corner $corner " "$metrics/6_report.log" \
    || { echo "enc_flow: the final report did not read the $corner corner's Liberty" >&2; exit 1; }
done

# The final report's worst slacks (OpenSTA searches both corners: its paths name the corner) and
# detailed routing's count, which must agree with its marker file (empty when clean).
python3 - "$metrics/6_report.json" "$metrics/5_2_route.json" "$reports/5_route_drc.rpt" <<'PY'
import json, math, sys

final, route, drc = sys.argv[1:4]
try:
    finish = json.load(open(final))
    routed = json.load(open(route))
    markers = sum(1 for line in open(drc) if line.startswith("violation type"))
    figures = [("setup_slack_ns", float(finish["finish__timing__setup__ws"])),
               ("hold_slack_ns", float(finish["finish__timing__hold__ws"]))]
    violations = int(routed["detailedroute__route__drc_errors"])
except (OSError, KeyError, ValueError, TypeError) as error:
    sys.exit(f"enc_flow: a figure can't be read: {error!r}")
if not all(math.isfinite(value) for _, value in figures) or violations < 0:
    sys.exit(f"enc_flow: a figure is not a number: {figures}, {violations}")
if violations != markers:
    sys.exit(f"enc_flow: routing counts {violations} violations, its report lists {markers}")
for name, value in figures:
    print(f"{name} = {value:.4f}")
print(f"route_violations = {violations}")
PY
echo "enc_flow: $(( $(date +%s) - began )) s wall" >&2
