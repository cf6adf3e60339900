#!/bin/bash
set -euo pipefail

root=$(pwd)
flow=$root/logic/flow
work=${SIGNOFF_DIR:-$root/build/seq_flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# make runs in the work folder, so files the tools drop in theirs stay out of the flow's tree
orfs() {
  make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# flow to a routed gds
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! orfs > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
for file in "$results/6_final.gds" "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing or empty $file"
done

# both reports are empty on a clean route
for file in "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [ -f "$file" ] || fail "missing $file"
done

# routing drc and antennas
drc=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
drc_logged=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation count in the route log"
[ "$drc" -eq "$drc_logged" ] || fail "route report holds $drc violations, its log $drc_logged"
antennas=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antennas" ] || fail "no antenna check in the route log"
if [ "$antennas" -gt 0 ] && [ ! -s "$reports/drt_antennas.log" ]; then
  fail "antenna report is empty with $antennas violations"
fi

# timing, one corner at a time
for corner in slow fast; do
  libraries=$(orfs -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
  [ -n "$libraries" ] || fail "no liberty for the $corner corner"
  CORNER_LIBS=$libraries FINAL_NETLIST=$results/6_final.v FINAL_SPEF=$results/6_final.spef \
    SEQUENCER_SDC=$flow/constraint.sdc \
    sta -no_init -no_splash -exit "$flow/report.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "sta failed at the $corner corner, see $work/sta_$corner.log"
done

python3 - "$work/sta_slow.log" "$work/sta_fast.log" "$((drc + antennas))" <<'PYTHON'
import re
import sys

names = {"setup_slack_ns": min, "hold_slack_ns": min,
         "clock_skew_ps": max, "code_skew_ps": max, "reset_skew_ps": max}
values = {name: [] for name in names}
for path in sys.argv[1:3]:
    with open(path) as log:
        for line in log:
            match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
            if match and match[1] in names:
                values[match[1]].append(float(match[2]))
missing = [name for name, found in values.items() if len(found) != 2]
if missing:
    sys.exit("seq_flow: unread figures: " + ", ".join(missing))

worst = {name: pick(values[name]) for name, pick in names.items()}
print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
print(f"violations = {int(sys.argv[3])}")
for name in ("clock_skew_ps", "code_skew_ps", "reset_skew_ps"):
    print(f"{name} = {worst[name]:.1f}")
print(f"enable_skew_ps = {max(worst[name] for name in ('clock_skew_ps', 'code_skew_ps', 'reset_skew_ps')):.1f}")
PYTHON
