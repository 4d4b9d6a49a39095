#!/usr/bin/env bash
# flow/run.sh: nyatank_search with its code register nyatank_ctrl
# (rtl/nyatank_search.sv, rtl/nyatank_ctrl.sv) through the stock ORFS flow
# on ihp-sg13g2 (flow/config.mk), then the routed design timed at the slow and
# at the fast corner, each alone (flow/sta.tcl), and the figures printed by
# nyatank/flow.py:
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
#   hold_slack_fast_ns, route_violations.
# Run from anywhere (it moves to the project's root). Works in $SIGNOFF_DIR if
# set, else build/flow; the tools' output goes to flow.log there, and stdout
# carries only the figures. Exits non-zero when any step fails.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
if [[ ! -f $FLOW_HOME/Makefile ]]; then
  echo "flow/run.sh: no ORFS Makefile in FLOW_HOME=$FLOW_HOME" >&2
  exit 1
fi
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is not on PATH" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log
# A fresh run each time: ORFS's make would otherwise keep results that an
# edit of config.mk or the SDC does not date.
rm -rf "$work/orfs" "$work"/timing_*.rpt
: > "$log"

fail() {
  echo "flow/run.sh: $1 failed; the end of $log:" >&2
  tail -n 40 "$log" >&2
  exit 1
}

# The stock flow, synthesis to the final report (RCX parasitics) and GDS.
# make runs from $work, so that the tools' stray files land there and not
# in $FLOW_HOME; at most 2 threads. The flow's make runs serially (-j1) and
# outside any make that called this script (`make test` runs with -j2: its
# MAKEFLAGS, passed down, made ORFS's make run steps side by side, and it
# stopped with "No rule to make target .../2_1_floorplan.sdc"; doc/failures.md
# item 43).
(cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
    NUM_CORES=2 finish) >> "$log" 2>&1 || fail "the ORFS flow"

results=$work/orfs/results/ihp-sg13g2/nyatank_search/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A libs=(
  [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  (cd "$work" && NYATANK_CORNER=$corner NYATANK_LIB=${libs[$corner]} \
      NYATANK_ODB=$results/6_final.odb NYATANK_SPEF=$results/6_final.spef \
      NYATANK_SDC=$root/flow/constraint.sdc \
      NYATANK_REPORT=$work/timing_$corner.rpt \
      openroad -no_init -no_splash -exit -threads 2 "$root/flow/sta.tcl") \
    >> "$log" 2>&1 || fail "timing at the $corner corner"
done

python3 -m nyatank.flow "$work"
