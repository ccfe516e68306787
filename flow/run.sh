#!/usr/bin/env bash
# flow/run.sh: the logic (rtl/*.sv, top oscsampclk_ctrl) through the kit's stock OpenROAD flow for
# asap7 ($FLOW_HOME, /opt/orfs/flow by default) with flow/config.mk and flow/constraint.sdc, from
# synthesis to the routed, filled layout (6_final.odb, .gds, .spef), then flow/sta.tcl times the
# routed logic with its extracted parasitics at the kit's slow and at its fast corner, one corner
# loaded at a time.
#
#   flow/run.sh [WORK]                  WORK: the run's folder (default build/flow); emptied first
#   flow/run.sh --constraints [WORK]    the stock flow's synth target alone (the same settings), then
#                                       flow/constraints.tcl on its netlist with flow/constraint.sdc
#                                       at each corner (default WORK build/constraints)
#
# Every ORFS folder (logs, reports, results, objects) lies under WORK; WORK/sta_slow.rpt and
# WORK/sta_fast.rpt are the timing reports that benches/flow.py reads (--constraints:
# WORK/constraints_slow.rpt and constraints_fast.rpt, read by benches/constraints.py). NUM_CORES
# is the flow's thread count; its default is the cores this process may run on (nproc without
# OMP_NUM_THREADS and OMP_THREAD_LIMIT, which signoff sets to 1 for a command bench and nproc
# would obey: the flow then takes more threads than the one core signoff counts for it); with
# --constraints it is 1 (synthesis runs on one thread; only the netlist's loading into the
# database would take more). Every tool runs with OMP_WAIT_POLICY=PASSIVE (below). Exits non-zero
# when a step of the flow or the timing fails.
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
mode=flow
if [ "${1:-}" = "--constraints" ]; then mode=constraints; shift; fi
if [ "$mode" = constraints ]; then
  work="$(realpath -m "${1:-$here/../build/constraints}")"
  cores="${NUM_CORES:-1}"
else
  work="$(realpath -m "${1:-$here/../build/flow}")"
  cores="${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}"
fi
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp            # Yosys's abc writes its temporary files there
# OpenMP threads that wait for work sleep in place of spinning. OpenROAD's parallel steps wait
# at a barrier after every short loop (global placement most), and a spinning thread burns a core
# for nothing, which on a machine loaded by other runs also slows the threads that work. The
# same databases to the byte; global placement (steps 3_1 and 3_3 from one floorplan, eight
# threads, this machine with 4 to 7 other runs, 2026-12-21, commit 45151ea) took 87 and 88 s of
# CPU against 584 and 620 s spinning, and the whole flow at eight threads 2304 s of CPU and 12.3
# minutes against 3208 s and 22.6 (a run each, the second at a heavier load;
# docs/failures/flow-cpu.md).
export OMP_WAIT_POLICY=PASSIVE
rm -rf "$work" && mkdir -p "$work"
orfs=(make -f "$flow_home/Makefile" -C "$flow_home" DESIGN_CONFIG="$here/config.mk"
      WORK_HOME="$work" NUM_CORES="$cores")
results="$work/results/asap7/oscsampclk_ctrl/base"

# The Liberty files of a corner (slow or fast) as the flow names them (config.mk's CORNERS).
corner_libs() {
  local var libs
  var="$(echo "$1" | tr a-z A-Z)_LIB_FILES"
  libs="$("${orfs[@]}" -s "print-$var" | sed -n "s/^$var: //p")"
  [ -n "$libs" ] || { echo "flow: the flow names no Liberty for the $1 corner ($var)" >&2; return 1; }
  echo "$libs"
}

if [ "$mode" = constraints ]; then
  "${orfs[@]}" synth > "$work/synth.log" 2>&1 || { tail -30 "$work/synth.log"; echo "flow: the stock flow's synthesis failed; see $work/synth.log"; exit 1; }
  [ -s "$results/1_synth.odb" ] || { echo "flow: synthesis left no $results/1_synth.odb"; exit 1; }
  for corner in slow fast; do
    libs="$(corner_libs "$corner")"
    SYNTH_RESULTS="$results" STA_CORNER="$corner" STA_LIBS="$libs" STA_SDC="$here/constraint.sdc" \
      openroad -no_init -no_splash -threads 1 -exit "$here/constraints.tcl" > "$work/constraints_$corner.rpt" 2>&1 \
      || { tail -20 "$work/constraints_$corner.rpt"; echo "flow: the constraints check at $corner failed"; exit 1; }
  done
  echo "flow: constraints checked in $work"
  exit 0
fi

"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the stock flow failed; see $work/flow.log"; exit 1; }
for corner in slow fast; do
  libs="$(corner_libs "$corner")"
  FLOW_RESULTS="$results" STA_CORNER="$corner" STA_LIBS="$libs" \
    openroad -no_init -no_splash -threads 1 -exit "$here/sta.tcl" > "$work/sta_$corner.rpt" 2>&1 \
    || { tail -20 "$work/sta_$corner.rpt"; echo "flow: timing at $corner failed"; exit 1; }
done
echo "flow: done in $work"
