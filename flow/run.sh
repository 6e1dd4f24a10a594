#!/bin/bash
# ----------------------------------------------------------------------
# run.sh             Conversion control through the ORFS flow
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# Abc hangs where TMPDIR is long and TERM is unset.
export TMPDIR=/tmp

# The flow's own output stays in a log, because signoff would read its
# "name = value" lines as figures.
fail() {
  tail -n 40 "$1" >&2
  echo "error: $2, see $1" >&2
  exit 1
}

# Stock flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" all \
  > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the flow failed"

# Final slack of each corner alone
results=$work/results/sky130hd/cicar_ctrl/base
reports=$work/reports/sky130hd/cicar_ctrl/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  log=$work/logs/sky130hd/cicar_ctrl/base/6_corner_$name.log
  CICAR_CORNER=$name \
  CICAR_LIBERTY=$library/sky130_fd_sc_hd__${corner#*:}.lib \
  CICAR_RESULTS=$results \
  CICAR_REPORT=$reports/6_corner_$name.rpt \
  CICAR_SDC_FILE=$root/flow/cicar_ctrl.sdc \
    openroad -no_init -no_splash -exit "$root/flow/corner.tcl" > "$log" 2>&1 \
    || fail "$log" "timing of the $name corner failed"
done

# Figures
cd "$root"
PYTHONPATH=python python3 -m cicar.flow "$work"
