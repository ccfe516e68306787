"""The constraints bench: what no check of the logic's timing times, on the flow's own synthesised
netlist (no placement, no routing).

    python3 benches/constraints.py [--work DIR] [--reports-only]

Runs `flow/run.sh --constraints` into WORK (default: $SIGNOFF_DIR/constraints when signoff runs
it, else build/constraints): the kit's stock flow's synth target alone, with flow/config.mk's
settings (the same rtl/*.sv, the same Yosys front end, libraries and threshold flavour as the flow
bench's synthesis), then flow/constraints.tcl at the slow and at the fast corner: the netlist
(1_synth.odb) with flow/constraint.sdc as committed and OpenSTA's check_setup -verbose
-no_input_delay -no_output_delay -unconstrained_endpoints (flow/unconstrained.tcl, the same block
that flow/sta.tcl prints for the routed logic). Then reads WORK/constraints_slow.rpt and
WORK/constraints_fast.rpt. A run leaves constraints_runs.txt ($SIGNOFF_DIR, else WORK): its wall
seconds and the CPU seconds of the script and every child it waited for (Yosys, OpenROAD).

Figure (the limits' name, bench `constraints`):
    unconstrained_count  inputs with no input delay, outputs with no output delay and endpoints
                         that no constrained path reaches, the more of the two corners (counted
                         by benches/flow.py's parse_unconstrained and unconstrained_count, as the
                         flow bench counts the routed logic's); 0 when everything is timed. The
                         names are printed.
Both corners are checked although check_setup's result depends only on the SDC and the netlist's
ports and registers (the two corners' Liberty hold the same cells and the same kinds of arcs): the
second corner costs a few seconds, and a difference between them would show.

A missing report, a report of another corner, a missing or repeated `sta:` line, a netlist line
with no instance, register, input or output (an unread netlist, on which check_setup would name
nothing), a line that does not parse or a garbled check_setup block stops the bench with no
figure (exit 1); so do a failing synthesis or check and a run past its time-out.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow/run.sh"
CORNERS = ("slow", "fast")
CHECK_MINUTES = 8   # the script's time-out, inside the bench's 10 minutes (a run: see the toml)

BenchError = flow.BenchError
CORNER_LINE = re.compile(r"^sta: corner (\S+)$")
NETLIST_LINE = re.compile(r"^sta: netlist instances (\d+) registers (\d+) inputs (\d+) outputs (\d+)$")
NETLIST_KEYS = ("instances", "registers", "inputs", "outputs")


def parse_check(text, corner):
    """One corner's report: {"netlist": {instances, registers, inputs, outputs},
    "unconstrained": {"inputs": [...], "outputs": [...], "endpoints": [...]}}. The corner line and
    the netlist line once each, every count of the netlist above zero; the check_setup block as
    benches/flow.py reads it; any other `sta:` line stops the bench."""
    corners, netlists = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("sta:") or line in (flow.UNCONSTRAINED_BEGIN, flow.UNCONSTRAINED_END):
            continue
        words = line.split()
        key = words[1] if len(words) > 1 else ""
        if key == "corner":
            match = CORNER_LINE.match(line)
            if not match:
                raise BenchError(f"{corner}: garbled line {line!r}")
            corners.append(match.group(1))
        elif key == "netlist":
            match = NETLIST_LINE.match(line)
            if not match:
                raise BenchError(f"{corner}: garbled line {line!r}")
            netlists.append(dict(zip(NETLIST_KEYS, (int(v) for v in match.groups()))))
        else:
            raise BenchError(f"{corner}: unparsed line {line!r}")
    if len(corners) != 1:
        raise BenchError(f"{corner}: {len(corners)} `sta: corner` lines, not one")
    if corners[0] != corner:
        raise BenchError(f"the {corner} report is of the {corners[0]} corner")
    if len(netlists) != 1:
        raise BenchError(f"{corner}: {len(netlists)} `sta: netlist` lines, not one")
    empty = [key for key, value in netlists[0].items() if value < 1]
    if empty:
        raise BenchError(f"{corner}: the netlist read has no {', '.join(empty)}")
    return {"netlist": netlists[0], "unconstrained": flow.parse_unconstrained(text, corner)}


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text()


def figures(work):
    """Each corner's report read, and the bench's figure."""
    work = Path(work)
    corners = {corner: parse_check(read_report(work / f"constraints_{corner}.rpt"), corner)
               for corner in CORNERS}
    return corners, {"unconstrained_count": flow.unconstrained_count(corners)}


NOTE = "the constraints script (synthesis, then the check at both corners) and the children it waited for; cpu_s their user + system seconds"


def run_check(work, record):
    """flow/run.sh --constraints into work; its wall and CPU seconds go into the record
    constraints_runs.txt, also when it fails or runs past its time-out (flow.run_script)."""
    flow.run_script(["bash", str(RUN), "--constraints", str(work)], "flow/run.sh --constraints", "constraints",
                    f"the stock flow's synthesis and the check into {work}", CHECK_MINUTES, record, NOTE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--work", help="the check's run folder")
    parser.add_argument("--reports-only", action="store_true", help="read an existing run only")
    args = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(args.work) if args.work else (Path(signoff_dir) / "constraints" if signoff_dir
                                               else ROOT / "build/constraints")
    wall = time.time()
    try:
        if not args.reports_only:
            run_check(work, Path(signoff_dir or work) / "constraints_runs.txt")
        corners, values = figures(work)
    except BenchError as error:
        print(f"constraints: ERROR: {error}", file=sys.stderr)
        return 1
    children = os.times()
    for corner, check in corners.items():
        netlist = check["netlist"]
        listed = ", ".join(f"{kind}: {' '.join(names) if names else '-'}"
                           for kind, names in check["unconstrained"].items())
        print(f"constraints: {corner}: netlist of {netlist['instances']} instances, {netlist['registers']} "
              f"registers, {netlist['inputs']} inputs, {netlist['outputs']} outputs; untimed "
              f"{sum(len(n) for n in check['unconstrained'].values())} ({listed})")
    if not args.reports_only:
        print(f"constraints: {time.time() - wall:.0f} s wall, "
              f"{children.children_user + children.children_system:.0f} s of cpu (the stock flow's "
              f"synthesis and the two checks, in {work})")
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
