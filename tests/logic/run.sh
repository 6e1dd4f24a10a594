#!/bin/sh
# ----------------------------------------------------------------------
# run.sh                 Icarus runs of the control testbenches
# ----------------------------------------------------------------------

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 2

rtl="$root/rtl/cicar_ddr.sv $root/rtl/cicar_ctrl.sv"

# Build and run one testbench, leave its log in the work folder
run_bench() {
  bench=$1
  iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" $rtl "$root/tests/logic/$bench.sv" \
    > "$work/$bench.build.log" 2>&1 || return 1
  (cd "$work" && vvp -n "$bench.vvp") > "$work/$bench.log" 2>&1 || return 1
}

# The figure is the number after RESULT NAME in the log
result() {
  sed -n "s/^RESULT $2 \([0-9][0-9]*\)\$/\1/p" "$work/$1.log" | tail -n 1
}

run_bench tb_ctrl  || { echo "tb_ctrl did not run, see $work" >&2; exit 1; }
run_bench tb_reset || { echo "tb_reset did not run, see $work" >&2; exit 1; }

failures=$(result tb_ctrl failures)
ready_reset=$(result tb_ctrl ready_reset_ns)
ready_dropped=$(result tb_ctrl ready_dropped_ns)
unknown=$(result tb_reset unknown_outputs)
if [ -z "$failures" ] || [ -z "$unknown" ] || [ -z "$ready_reset" ] || [ -z "$ready_dropped" ]; then
  echo "a testbench ended without its result, see $work" >&2
  exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
awk -v ns="$ready_reset" 'BEGIN { printf "ready_reset_us = %.3f\n", ns / 1000 }'
awk -v ns="$ready_dropped" 'BEGIN { printf "ready_dropped_us = %.3f\n", ns / 1000 }'
