#!/usr/bin/env bash
# the stock OpenROAD flow on tx_logic, then its routed timing at each corner and its violations
set -euo pipefail
cd "$(dirname "$0")/.."
export SST_ROOT=$PWD
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=build/flow
rm -rf $work
mkdir -p $work
started=$(date +%s)
# the router's threads: four, or fewer where the process's set has fewer cores
cores=$(nproc)
[ "$cores" -gt 4 ] && cores=4
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$SST_ROOT/flow/config.mk" WORK_HOME=$work \
    NUM_CORES=${NUM_CORES:-$cores} > $work/flow.log 2>&1; then
  tail -30 $work/flow.log
  echo "flow: the OpenROAD flow failed; see $work/flow.log" >&2
  exit 1
fi
echo "flow_minutes = $(( ($(date +%s) - started + 59) / 60 ))"
for corner in slow fast; do
  FLOW_CORNER=$corner openroad -exit -no_init -no_splash flow/timing.tcl > $work/timing_$corner.log 2>&1 \
    || { tail -20 $work/timing_$corner.log; echo "flow: timing at $corner failed" >&2; exit 1; }
  grep -E '^[a-z_]+ = ' $work/timing_$corner.log | sed "s/^/$corner: /" >&2
  grep -E '^[a-z_]+ = ' $work/timing_$corner.log
done
# CPU of the flow and the timing runs (this shell's children, from bash's times)
times > $work/times.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); printf "flow_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' $work/times.txt
