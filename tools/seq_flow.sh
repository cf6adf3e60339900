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

corners = ("slow", "fast")
events = {"code": ("rise", "fall"), "row": ("rise", "fall"), "reset": ("fall",),
          "clear_min": ("fall",), "clear_max": ("fall",)}
slack = {"setup_slack_ns": [], "hold_slack_ns": []}
arrivals = {}
for corner, path in zip(corners, sys.argv[1:3]):
    with open(path) as log:
        for line in log:
            line = line.strip()
            match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line)
            if match and match[1] in slack:
                slack[match[1]].append(float(match[2]))
                continue
            match = re.fullmatch(r"arrival (\w+) (rise|fall) way([1-4]) bit([0-9]) (-?[0-9.]+)", line)
            if match:
                key = (corner, match[1], match[2])
                arrivals.setdefault(key, {})[(int(match[3]), int(match[4]))] = float(match[5])
            elif line.startswith("arrival"):
                sys.exit(f"seq_flow: unread arrival line in {path}: {line}")

missing = [name for name, found in slack.items() if len(found) != 2]
missing += [f"{corner} {event} {edge}" for corner in corners for event, edges in events.items()
            for edge in edges if len(arrivals.get((corner, event, edge), {})) != 40]
if missing:
    sys.exit("seq_flow: unread figures: " + ", ".join(missing))

print(f"setup_slack_ns = {min(slack['setup_slack_ns']):.4f}")
print(f"hold_slack_ns = {min(slack['hold_slack_ns']):.4f}")
print(f"violations = {int(sys.argv[3])}")

# skew per event on like edges, then each way's arrivals from the event's earliest enable
worst = {}
for event in ("code", "row", "reset"):
    for corner in corners:
        spreads = []
        for edge in events[event]:
            found = arrivals[(corner, event, edge)]
            earliest = min(found.values())
            spreads.append(max(found.values()) - earliest)
            ways = {}
            for way in range(1, 5):
                values = [found[(way, bit)] - earliest for bit in range(10)]
                ways[way] = (min(values), max(values))
                print(f"{event}_arrival_{corner}_{edge}_way{way}_min_ps = {ways[way][0]:.1f}")
                print(f"{event}_arrival_{corner}_{edge}_way{way}_max_ps = {ways[way][1]:.1f}")
            print(f"{event}_{corner}_{edge}_earliest_way = {min(ways, key=lambda way: ways[way][0])}")
            print(f"{event}_{corner}_{edge}_latest_way = {max(ways, key=lambda way: ways[way][1])}")
        print(f"{event}_skew_{corner}_ps = {max(spreads):.1f}")
        worst[event] = max(worst.get(event, 0.0), max(spreads))
for event in ("code", "row", "reset"):
    print(f"{event}_skew_ps = {worst[event]:.1f}")
print(f"enable_skew_ps = {max(worst.values()):.1f}")

# clear with TCLK stopped, from TRSTN falling to the enables
clear_min = min(min(arrivals[(corner, "clear_min", "fall")].values()) for corner in corners)
clear_max = max(max(arrivals[(corner, "clear_max", "fall")].values()) for corner in corners)
clear_skew = max(max(found.values()) - min(found.values())
                 for (corner, event, edge), found in arrivals.items() if event == "clear_max")
print(f"clear_delay_min_ns = {clear_min / 1000:.2f}")
print(f"clear_delay_max_ns = {clear_max / 1000:.2f}")
print(f"clear_skew_ps = {clear_skew:.1f}")
PYTHON
