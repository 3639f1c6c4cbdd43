#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
# the first argument, else $SIGNOFF_DIR/flow in a sign-off run, else build/flow
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=$(mkdir -p "${work:-$root/build/flow}" && cd "${work:-$root/build/flow}" && pwd)
results=$work/results/ihp-sg13g2/isotol_logic/base
reports=$work/reports/ihp-sg13g2/isotol_logic/base
export ISOTOL_ROOT=$root RESULTS_DIR=$results FLOW_WORK=$work

# FLOW
# from scratch each time, on two threads
rm -rf "$work"/{logs,objects,reports,results}
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    >"$work/flow.log" 2>&1; then
  grep -E 'ERROR|Error' "$work/flow.log" | tail -5 >&2
  echo "the flow failed: $work/flow.log" >&2
  exit 1
fi

# SLACK AND ANTENNAS
# slack_ns: worst setup and hold at both corners; violations: routing DRC and antennas
for corner in slow fast; do
  CORNER=$corner openroad -exit -no_init -threads 1 "$root/flow/report.tcl" >"$work/report_$corner.log" 2>&1 \
    || { tail -5 "$work/report_$corner.log" >&2; exit 1; }
done
figures=$(grep -hE '^(slack_|antenna_violations)' "$work"/report_{slow,fast}.log)
[ "$(grep -c . <<<"$figures")" -eq 6 ] || { echo "the timing report is incomplete: $work/report_*.log" >&2; exit 1; }
echo "$figures"

# ROUTING DRC
# the detailed router's last count, and the markers of its report if it counts more
drc=$reports/5_route_drc.rpt
route_log=$work/logs/ihp-sg13g2/isotol_logic/base/5_2_route.log
[ -f "$drc" ] || { echo "no routing DRC report $drc" >&2; exit 1; }
drc_violations=$(grep 'DRT-0199' "$route_log" | tail -1 | sed -n 's/.*= *\([0-9][0-9]*\).*/\1/p')
[ -n "$drc_violations" ] || { echo "no violation count in $route_log" >&2; exit 1; }
markers=$(grep -c 'violation type' "$drc" || true)
[ "$markers" -gt "$drc_violations" ] && drc_violations=$markers
echo "drc_violations = $drc_violations"

awk '/ = / { value[$1] = $3 }
     END {
       slack = value["slack_setup_slow_ns"]
       split("slack_hold_slow_ns slack_setup_fast_ns slack_hold_fast_ns", names, " ")
       for (i in names) if (value[names[i]] < slack) slack = value[names[i]]
       printf "slack_ns = %s\n", slack
       printf "violations = %d\n", value["drc_violations"] + value["antenna_violations_slow"]
     }' <<<"$figures
drc_violations = $drc_violations"

# ROUTED NETLIST
cp "$results/6_final.v" "$work/isotol_logic.v"
TMPDIR=/tmp yosys -q -l "$work/spice.log" -p "tcl $root/flow/spice.tcl" >/dev/null \
  || { tail -5 "$work/spice.log" >&2; exit 1; }
