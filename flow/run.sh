#!/usr/bin/env bash
# Logic through the stock OpenROAD flow

set -u
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/dq_logic/base

# Two threads by default, fewer if the affinity mask has fewer cores. The flow runs beside the
# simulations in CI, and a third thread saved little wall time on the detailed router. signoff
# runs a bench with OMP_NUM_THREADS=1, which nproc obeys, so the mask is counted without it.
mask=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
cores=${FLOW_CORES:-$(( mask < 2 ? mask : 2 ))}

# The stock flow's Makefile is not safe under parallel jobs, so a -j that a calling make or CI
# exported must not reach it.
unset MAKEFLAGS MFLAGS MAKELEVEL

# start from an empty work folder, so that no report of an older run is read
rm -rf "$work"
mkdir -p "$work"
export DQ_ROOT=$root

# run every stage of the stock flow
echo "flow: stock OpenROAD flow on sky130hd, $cores threads, log in build/flow/flow.log"
if ! make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the stock flow failed"
  exit 1
fi

# time the routed design at each corner on its own
status=0
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$library/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  echo "flow: timing the routed design at the $corner corner"
  if ! RESULTS="$results" LIBERTY="$lib" REPORT="$work/sta_$corner.rpt" \
      SDC_OUT="$work/sta_$corner.sdc" openroad -no_init -no_splash -threads 1 -exit \
      "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log"
    echo "flow: timing at the $corner corner failed"
    status=1
  fi
done

# CPU time of each stage, from the stock flow's own log lines
for log in "$work"/logs/sky130hd/dq_logic/base/*.log; do
  awk -v stage="$(basename "$log" .log)" '/CPU time: user/ {
    for (field = 1; field < NF; field++) {
      if ($field == "user") user = $(field + 1)
      if ($field == "sys") kernel = $(field + 1)
    }
    total += user + kernel
  }
  END { if (total > 0) printf "flow: stage %s, %.1f CPU s\n", stage, total }' "$log"
done

# figures from the reports
python3 flow/figures.py "$work" || status=1

# CPU time of every child
times > "$work/times.txt"
awk 'NR == 2 {
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, "m")
    total += part[1] * 60 + part[2]
  }
  printf "cpu_s = %.1f\n", total
}' "$work/times.txt"
exit "$status"
