#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$root"

: "${FLOW_HOME:=/opt/orfs/flow}"
corners="slow fast"
flow_dir=sky130hd/paceq_logic/base

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

# CORNER REPORT
# The stock reports give the worst slack over both corners only, so the final
# report step also writes each corner's worst slack by path group.
cat > "$work/corner_slack.tcl" <<'TCL'
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $corner_report a]
    puts $stream "slack $corner $check"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $corner_report
  }
}
TCL

# FLOW
# Detailed routing takes three quarters of the flow and scales with every core. In CI it comes
# after the other long benches have ended, so it takes every core. Placement and global routing
# on eight threads took over three times their CPU time on two for the same result, so they stop
# at two.
export FLOW_HOME root work
# nproc follows OMP_NUM_THREADS, which signoff sets to 1 for every command.
export ROUTE_CORES=${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
export PLACE_CORES=$(( ROUTE_CORES < 2 ? ROUTE_CORES : 2 ))
rm -rf "$work/logs" "$work/reports" "$work/results" "$work/objects"
( cd "$work" && /usr/bin/time -o "$work/flow_time.txt" \
    -f $'user_seconds = %U\nsystem_seconds = %S\nwall_seconds = %e' \
    bash -c 'flow() { make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
                        POST_FINAL_REPORT_TCL="$work/corner_slack.tcl" "$@"; }
             flow NUM_CORES="$PLACE_CORES" grt && flow NUM_CORES="$ROUTE_CORES"' \
      > "$work/flow.log" 2>&1 )
status=$?
if [ "$status" -ne 0 ]; then
  echo "flow: make stopped with status $status" >&2
  tail -40 "$work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 "$root/flow/reports.py" \
  --corner-report "$work/reports/$flow_dir/6_finish_corners.rpt" \
  --route-log "$work/logs/$flow_dir/5_2_route.log" \
  --final-log "$work/logs/$flow_dir/6_report.log" \
  --time-record "$work/flow_time.txt" \
  --corners "$corners"
