#!/usr/bin/env bash
# usage: flow/run.sh [BUILD_FOLDER]   (default build/flow)
# The flow's `make lvs` fails as installed here, so it is left out. Logs and reports stay in the
# build folder and only the three figures are printed.
set -euo pipefail

root=$(realpath "$(dirname "${BASH_SOURCE[0]}")/..")
config=$root/flow/pr_tmctl/config.mk
work=$(realpath -m "${1:-$root/build/flow}")

die() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

# tools and folders
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold the ORFS flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || die "PDK_ROOT does not hold ihp-sg13g2"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || die "$tool not found"
done
case "$work/" in
  "$(realpath "$FLOW_HOME")"/*) die "$work is inside FLOW_HOME" ;;
  "$root/build/"?*) ;;
  "$root"/*) die "$work is inside the repository's sources (use a folder under build/)" ;;
esac

# The stock flow's Makefile is run serially. A make above this script (make -j2 test) would
# otherwise hand its jobserver down through MAKEFLAGS, and the flow's steps then race.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
  local line
  line=$(orfs -s "print-$1") || die "can't read $1 from the flow"
  line=${line#"$1: "}
  [ -n "$line" ] || die "$1 is empty"
  echo "$line"
}

# fresh run
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta" "$work/flow.log"
orfs finish > "$work/flow.log" 2>&1 || {
  tail -n 20 "$work/flow.log" >&2
  die "the flow failed (log in $work/flow.log)"
}

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# one corner per session
mkdir -p "$work/sta"
corners=$(setting CORNERS)
sta_args=()
for corner in $corners; do
  lib=$(setting "${corner^^}_LIB_FILES")
  STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/pr_tmctl/constraint.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/pr_tmctl/sta.tcl" > "$work/sta/$corner.rpt" 2>&1 ||
    die "OpenSTA failed at $corner (report in $work/sta/$corner.rpt)"
  sta_args+=(--sta "$corner=$work/sta/$corner.rpt")
done

python3 "$root/measure/flow_figures.py" "${sta_args[@]}" \
  --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt"
