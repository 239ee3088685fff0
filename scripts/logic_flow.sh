#!/bin/bash
# the controller through the stock OpenROAD flow, then its worst figures at slow and fast Liberty
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
here=$root/scripts/logic_flow
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# yosys-abc hangs where TMPDIR is long and TERM unset
export TMPDIR=/tmp

rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
start=$SECONDS
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s" >&2

results=$work/results/sky130hd/controller/base
for file in 6_final.odb 6_final.spef; do
  test -s "$results/$file" || { echo "missing $results/$file" >&2; exit 1; }
done

RESULTS=$results REPORTS=$work/reports/sky130hd/controller/base SDC=$here/controller.sdc \
SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  openroad -no_init -no_splash -exit "$here/figures.tcl" >"$work/figures.log" 2>&1 || {
  tail -n 30 "$work/figures.log" >&2
  exit 1
}
figures=$(grep -E '^(violations|setup_slack_ns|hold_slack_ns) = ' "$work/figures.log")
test "$(wc -l <<<"$figures")" -eq 3 || { echo "figures not read, see $work/figures.log" >&2; exit 1; }
grep -E '^(slow|fast|drc) ' "$work/figures.log" >&2 || true
echo "$figures"
