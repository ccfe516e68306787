#!/usr/bin/env bash
# flow/run.sh: the logic (rtl/*.sv, top oscsampclk_ctrl) through the kit's stock OpenROAD flow for
# asap7 ($FLOW_HOME, /opt/orfs/flow by default) with flow/config.mk and flow/constraint.sdc, from
# synthesis to the routed, filled layout (6_final.odb, .gds, .spef), then flow/sta.tcl times the
# routed logic with its extracted parasitics at the kit's slow and at its fast corner, one corner
# loaded at a time.
#
#   flow/run.sh [WORK]     WORK: the run's folder (default build/flow); emptied first
#
# Every ORFS folder (logs, reports, results, objects) lies under WORK; WORK/sta_slow.rpt and
# WORK/sta_fast.rpt are the timing reports that benches/flow.py reads. NUM_CORES is the flow's
# thread count; its default is the cores this process may run on (nproc without OMP_NUM_THREADS
# and OMP_THREAD_LIMIT, which signoff sets to 1 for a command bench and nproc would obey: the
# flow then takes more threads than the one core signoff counts for it). Exits non-zero when a
# step of the flow or the timing fails.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
work="$(realpath -m "${1:-$here/../build/flow}")"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp            # Yosys's abc writes its temporary files there
rm -rf "$work" && mkdir -p "$work"
orfs=(make -f "$flow_home/Makefile" -C "$flow_home" DESIGN_CONFIG="$here/config.mk"
      WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}")
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the stock flow failed; see $work/flow.log"; exit 1; }
results="$work/results/asap7/oscsampclk_ctrl/base"
for corner in slow fast; do
  var="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
  libs="$("${orfs[@]}" -s "print-$var" | sed -n "s/^$var: //p")"
  [ -n "$libs" ] || { echo "flow: the flow names no Liberty for the $corner corner ($var)"; exit 1; }
  FLOW_RESULTS="$results" STA_CORNER="$corner" STA_LIBS="$libs" \
    openroad -no_init -no_splash -threads 1 -exit "$here/sta.tcl" > "$work/sta_$corner.rpt" 2>&1 \
    || { tail -20 "$work/sta_$corner.rpt"; echo "flow: timing at $corner failed"; exit 1; }
done
echo "flow: done in $work"
