"""The flow bench: the logic through the kit's stock OpenROAD flow (flow/run.sh), then the figures
of its reports.

    python3 benches/flow.py [--work DIR] [--reports-only]

Runs flow/run.sh into WORK (default: $SIGNOFF_DIR/flow when signoff runs it, else build/flow),
then reads:
    WORK/sta_slow.rpt, WORK/sta_fast.rpt   flow/sta.tcl's `sta: ...` lines at each corner
    WORK/logs/asap7/oscsampclk_ctrl/base/5_2_route.json
                                           the detailed router's metrics (its violation count)
--reports-only reads an existing WORK without running the flow. A run of the flow leaves
flow_runs.txt ($SIGNOFF_DIR, else WORK): its wall seconds and the CPU seconds of the script and
every child it waited for (the flow uses two threads, so CPU may exceed wall). Figures (the limits' names,
bench `flow`), all in ns where timed:
    period_ns            the clock period that both corners timed (they must agree)
    derate_pct           the least of the measured derates, early and late, at both corners:
                         late (ratio - 1) x 100, early (1 - ratio) x 100
    setup_slack_slow_ns  hold_slack_slow_ns  setup_slack_fast_ns  hold_slack_fast_ns
                         OpenSTA's worst slack of every max / min check at that corner
    route_violations     the detailed router's violations on the routed logic
    unconstrained_count  what no check times, the more of the two corners: inputs with no input
                         delay, outputs with no output delay and endpoints that no constrained
                         path reaches (OpenSTA's check_setup -verbose between each report's
                         `sta: unconstrained begin` and `end` lines; an input with no input delay
                         leaves every slack as it was, since its paths are unclocked); 0 when
                         everything is timed. The names are printed. No row reads this count: the
                         row flow_unconstrained reads the constraints bench's, the same block on
                         the flow's synthesised netlist (benches/constraints.py, which shares
                         parse_unconstrained and unconstrained_count); this one is printed so that
                         the routed logic's check can be compared with it.
A missing report, a missing or repeated `sta:` line, a line that does not parse, or a metric that
is not there stops the bench with no figure (exit 1); so does a failing flow.
"""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow/run.sh"
ROUTE_METRICS = "logs/asap7/oscsampclk_ctrl/base/5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
FLOW_MINUTES = 55   # the flow's time-out, inside the bench's 60 minutes (a run: 21 minutes at two threads, 11 at eight; 2026-12-21)

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
# Each `sta:` line by its first word, and its whole form.
STA_LINES = {
    "corner": re.compile(r"^sta: corner (slow|fast)$"),
    "period_ns": re.compile(rf"^sta: period_ns {NUMBER}$"),
    "setup_slack_ns": re.compile(rf"^sta: setup_slack_ns {NUMBER}$"),
    "hold_slack_ns": re.compile(rf"^sta: hold_slack_ns {NUMBER}$"),
    "setup_paths_failing": re.compile(r"^sta: setup_paths_failing (\d+)$"),
    "hold_paths_failing": re.compile(r"^sta: hold_paths_failing (\d+)$"),
    "derate_late": re.compile(rf"^sta: derate_late {NUMBER} derate_early {NUMBER}$"),
    "worst": re.compile(r"^sta: worst setup path (\S+) -> (\S+), worst hold path (\S+) -> (\S+)$"),
}
PERIOD_TOLERANCE_NS = 1e-4
# flow/sta.tcl's block of OpenSTA's check_setup -verbose: a heading of each kind, then its names
UNCONSTRAINED_BEGIN = "sta: unconstrained begin"
UNCONSTRAINED_END = "sta: unconstrained end"
UNCONSTRAINED_HEAD = re.compile(r"^Warning: There (is|are) (\d+) (input ports? missing set_input_delay"
                                r"|output ports? missing set_output_delay|unconstrained endpoints?)\.$")
UNCONSTRAINED_KINDS = {"input": "inputs", "output": "outputs", "unconstrained": "endpoints"}
UNCONSTRAINED_NAME = re.compile(r"^\s+(\S+)$")


class BenchError(Exception):
    """A flow run or a report that gives no figure."""


def parse_unconstrained(text, corner):
    """The names that one corner's check_setup block lists: {"inputs": [...], "outputs": [...],
    "endpoints": [...]} (each kind's list empty when it is not listed). The block must be there
    once; each heading once, its count (1 with "is" and the singular, more with "are" and the
    plural) equal to the names under it; any other line in the block stops the bench."""
    lines = text.splitlines()
    begins = [i for i, line in enumerate(lines) if line.strip() == UNCONSTRAINED_BEGIN]
    ends = [i for i, line in enumerate(lines) if line.strip() == UNCONSTRAINED_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise BenchError(f"{corner}: no single `{UNCONSTRAINED_BEGIN}` ... `{UNCONSTRAINED_END}` block "
                         f"({len(begins)} begin, {len(ends)} end lines)")
    found = {kind: [] for kind in UNCONSTRAINED_KINDS.values()}
    seen, current, expected = set(), None, 0

    def close():
        if current is not None and len(found[current]) != expected:
            raise BenchError(f"{corner}: check_setup counts {expected} {current} and names "
                             f"{len(found[current])}")

    for line in lines[begins[0] + 1:ends[0]]:
        if not line.strip():
            continue
        head = UNCONSTRAINED_HEAD.match(line.strip())
        if head:
            close()
            verb, count, what = head.groups()
            count = int(count)
            plural = what.split()[1].endswith("s")
            if count < 1 or (verb == "is") != (count == 1) or plural != (count > 1):
                raise BenchError(f"{corner}: garbled check_setup heading {line.strip()!r}")
            current = UNCONSTRAINED_KINDS[what.split()[0]]
            if current in seen:
                raise BenchError(f"{corner}: check_setup lists its {current} twice")
            seen.add(current)
            expected = count
            continue
        name = UNCONSTRAINED_NAME.match(line)
        if name and current is not None:
            found[current].append(name.group(1))
            continue
        raise BenchError(f"{corner}: garbled line in the check_setup block {line!r}")
    close()
    return found


def parse_sta(text, corner):
    """One corner's `sta:` lines as numbers; each line once, for the corner asked for (the
    check_setup block's own lines are read by parse_unconstrained)."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("sta:") or line in (UNCONSTRAINED_BEGIN, UNCONSTRAINED_END):
            continue
        words = line.split()
        key = words[1] if len(words) > 1 else ""
        if key not in STA_LINES:
            raise BenchError(f"{corner}: unparsed line {line!r}")
        match = STA_LINES[key].match(line)
        if not match:
            raise BenchError(f"{corner}: garbled line {line!r}")
        if key in found:
            raise BenchError(f"{corner}: line `sta: {key}` repeated")
        found[key] = match.groups()
    missing = [key for key in STA_LINES if key not in found]
    if missing:
        raise BenchError(f"{corner}: no `sta:` line for {', '.join(missing)}")
    if found["corner"][0] != corner:
        raise BenchError(f"the {corner} report is of the {found['corner'][0]} corner")
    late, early = (float(v) for v in found["derate_late"])
    unconstrained = parse_unconstrained(text, corner)
    return {
        "unconstrained": unconstrained,
        "period_ns": float(found["period_ns"][0]),
        "setup_slack_ns": float(found["setup_slack_ns"][0]),
        "hold_slack_ns": float(found["hold_slack_ns"][0]),
        "setup_paths_failing": int(found["setup_paths_failing"][0]),
        "hold_paths_failing": int(found["hold_paths_failing"][0]),
        "derate_late": late,
        "derate_early": early,
    }


def derate_pct(corners):
    """The least derate over the corners, early and late, in per cent."""
    values = []
    for timing in corners.values():
        values.append((timing["derate_late"] - 1.0) * 100.0)
        values.append((1.0 - timing["derate_early"]) * 100.0)
    if not values:
        raise BenchError("no corner timed")
    return min(values)


def unconstrained_count(corners):
    """What no check times, the more of the corners (the constraints are the same at both)."""
    if not corners:
        raise BenchError("no corner timed")
    return max(sum(len(names) for names in timing["unconstrained"].values()) for timing in corners.values())


def period_ns(corners):
    periods = [timing["period_ns"] for timing in corners.values()]
    if not periods:
        raise BenchError("no corner timed")
    if max(periods) - min(periods) > PERIOD_TOLERANCE_NS:
        raise BenchError(f"the corners timed different periods: {periods}")
    return max(periods)


def route_violations(metrics_text):
    """The detailed router's violation count from its metrics file (JSON)."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise BenchError(f"the router's metrics do not parse: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise BenchError(f"the router's metrics hold no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"{ROUTE_KEY} is {value!r}, not a count")
    return value


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text()


def figures(work):
    """Every figure of the bench from a finished flow run in work."""
    work = Path(work)
    corners = {corner: parse_sta(read_file(work / f"sta_{corner}.rpt"), corner)
               for corner in ("slow", "fast")}
    return corners, {
        "period_ns": period_ns(corners),
        "derate_pct": derate_pct(corners),
        "setup_slack_slow_ns": corners["slow"]["setup_slack_ns"],
        "hold_slack_slow_ns": corners["slow"]["hold_slack_ns"],
        "setup_slack_fast_ns": corners["fast"]["setup_slack_ns"],
        "hold_slack_fast_ns": corners["fast"]["hold_slack_ns"],
        "route_violations": route_violations(read_file(work / ROUTE_METRICS)),
        "unconstrained_count": unconstrained_count(corners),
    }


NOTE = "the flow script and the children it waited for; cpu_s their user + system seconds"


def run_script(argv, name, bench, about, minutes, record, note):
    """One run of a flow script (argv) under the shared runner, with a time-out of minutes: its
    wall and CPU seconds (the script and every child it waited for) go into the record, also when
    it fails or runs past its time-out. A time-out, a run that can't start or a non-zero exit
    raises BenchError (the last lines of its output with the exit)."""
    try:
        done = spice_run.run(argv, name, bench=bench, about=about, timeout_s=minutes * 60)
    except spice_run.TimedOut as stopped:
        spice_run.write_record(record, ["run"], [(f"{name} (stopped at its time-out)", stopped.wall_s, stopped.cpu_s)],
                               note + f"; stopped at its time-out of {minutes} minutes")
        raise BenchError(f"{name} ran past {minutes} minutes") from None
    except spice_run.RunError as error:
        raise BenchError(str(error)) from None
    spice_run.write_record(record, ["run"], [(name, done.wall_s, done.cpu_s)], note)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-15:])
        raise BenchError(f"{name} exited with {done.returncode}:\n{tail}")


def run_flow(work, record):
    """flow/run.sh into work; its wall and CPU seconds (the script and every child it waited for:
    Yosys, OpenROAD, OpenSTA) go into the record flow_runs.txt, also when it fails."""
    run_script(["bash", str(RUN), str(work)], "flow/run.sh", "flow", f"the stock flow into {work}", FLOW_MINUTES,
               record, NOTE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--work", help="the flow's run folder")
    parser.add_argument("--reports-only", action="store_true", help="read an existing run only")
    args = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(args.work) if args.work else (Path(signoff_dir) / "flow" if signoff_dir
                                               else ROOT / "build/flow")
    wall = time.time()
    try:
        if not args.reports_only:
            run_flow(work, Path(signoff_dir or work) / "flow_runs.txt")
        corners, values = figures(work)
    except BenchError as error:
        print(f"flow: ERROR: {error}", file=sys.stderr)
        return 1
    children = os.times()
    for corner, timing in corners.items():
        print(f"flow: {corner}: setup {timing['setup_slack_ns']:+.4f} ns "
              f"({timing['setup_paths_failing']} failing), hold {timing['hold_slack_ns']:+.4f} ns "
              f"({timing['hold_paths_failing']} failing), derate late {timing['derate_late']:.4f} "
              f"early {timing['derate_early']:.4f}")
    for corner, timing in corners.items():
        listed = ", ".join(f"{kind}: {' '.join(names) if names else '-'}"
                           for kind, names in timing["unconstrained"].items())
        print(f"flow: {corner}: untimed {sum(len(n) for n in timing['unconstrained'].values())} ({listed})")
    if not args.reports_only:
        print(f"flow: {time.time() - wall:.0f} s wall, "
              f"{children.children_user + children.children_system:.0f} s of cpu (the stock flow "
              f"and the two timing runs, in {work})")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
