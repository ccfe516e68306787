#!/usr/bin/env python3
"""Bench divider: every ratio N = 12..20 of the feedback divider, counted edge by edge at 2.7 and
5.5 GHz input.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR. It fills the deck template
benches/divider.sp (the divider of cells/divider.sp, tspc_div2 and its three div23_cell, clocked by
a sine through 200 ohm and two shaping inverters and loaded by the gates of csw_bank's clock
inputs and bbpfd's fb input; $SIGNOFF_HEADER, $SIGNOFF_NETLIST) once for each ratio and input
frequency, 10 decks, and runs each in its own ngspice, PARALLEL at a time (one thread each), the
longest first. Each run lasts run_cycles(N, f) = 4 N + 7 input cycles from 0 V (uic): room for
three counted intervals after the start-up edges seen with the bench's wire loads, at reltol 1e-4
with a 10 ps largest step (docs/failures/block-bench-timestep-reltol.md). A run that counts fewer
than three intervals (a later start-up: with every wire load doubled at 5.5 GHz it came 6 to 12
input cycles later, docs/failures/divider-start-wires2x.md) is run once more for 5 N + 7 cycles,
and that run is counted. The runs are the transients that the deck ran one after the other in one
ngspice before, shortened from 5 N + 7 cycles (docs/failures/block-bench-cost.md); their order and
their processes differ.

benches/divider_count.py counts the input's rising edges between consecutive rising edges of fb
in each run's data file (div_n<N>_f<frequency>.txt) and prints a line for each run. Prints
wrong_ratios, the count of the ratios that do not divide exactly at either frequency, and writes
divider_runs.txt (each run's time points and seconds). Exits non-zero when ngspice fails or stops
on a too small step, a data file is missing or garbled, or a run stops short of its stop time.
"""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_common import BenchError, env  # noqa: E402
import divider_count  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "divider.sp"

# ratio N -> (nsel3, nsel2, nsel1, nsel0), as cells/divider.sp codes it
CODES = {12: (1, 0, 1, 0), 14: (1, 0, 1, 1), 16: (0, 0, 0, 0), 18: (0, 0, 0, 1), 20: (0, 0, 1, 0)}
PARALLEL = int(os.environ.get("DIVIDER_PARALLEL", "3"))   # ngspice runs at once, one thread each
# Input cycles a run lasts, (a, b) for a N + b at each input frequency: the start from 0 V, then
# divider_count.MIN_INTERVALS (three) counted intervals of N cycles, and room for the last edge
# to reach its far level (run_cycles()); LONG_CYCLES for the second run of one that counted fewer.
RUN_CYCLES = {"2.7e9": (4, 7), "5.5e9": (4, 7)}
LONG_CYCLES = (5, 7)


def run_cycles(n, f_text, long=False):
    """Input cycles a run of ratio n at the input frequency f_text lasts: 4 N + 7 at both (long:
    5 N + 7). With the bench's wire loads the start-up edge (the second fb edge, after the glitch)
    came 2.7 to 4.8 input cycles after the start at 2.7 GHz and 3.8 to 6.0 at 5.5 GHz, and the
    third edge at most N + 6.1, at tt, ss and ff, so the last counted edge comes by 4 N + 6.1
    (with it at 5.5 GHz, ss, N = 14 and 18, runs of 4 N + 7 counted three intervals of every ratio:
    docs/failures/block-bench-cost.md). With every wire load doubled the start-up edge came 9.9
    to 18.1 input cycles after the start at 5.5 GHz (tt, ss and ff), the last counted edge by
    4 N + 18.2 (ss, N = 18): a run that counts fewer than three intervals is run again for
    5 N + 7, room for a start-up edge as late as N + 7 cycles (4.9 input cycles to spare at the
    least, ss N = 12). At 2.7 GHz the doubled loads did not delay the start: the last counted edge
    by 4 N + 5.8 (docs/failures/divider-start-wires2x.md, docs/failures/block-bench-cost.md)."""
    if f_text not in RUN_CYCLES:
        raise BenchError(f"no run length for the input frequency {f_text}")
    a, b = LONG_CYCLES if long else RUN_CYCLES[f_text]
    return a * n + b


def stop_s(n, f_text, long=False):
    """A run's stop time, as the deck writes it (six significant digits, as ngspice's $&tstop gave
    it when the deck computed it itself)."""
    return float(f"{run_cycles(n, f_text, long) / float(f_text):.6g}")


def runs():
    """[(N, frequency text)] of every run, the longest (most input cycles) first."""
    every = [(n, f) for f in divider_count.FREQUENCIES for n in divider_count.RATIOS]
    if sorted(n for n in CODES) != sorted(divider_count.RATIOS):
        raise BenchError(f"the ratio codes {sorted(CODES)} are not the counted ratios {divider_count.RATIOS}")
    return sorted(every, key=lambda run: (-run_cycles(*run), run[1]))


def data_name(n, f_text):
    return f"div_n{n}_f{f_text}.txt"


def deck(n, f_text, header, netlist, template=TEMPLATE, long=False):
    """The deck of one run: the template with every field filled; a field left over is an error."""
    ns3, ns2, ns1, ns0 = CODES[n]
    stop = f"{stop_s(n, f_text, long):.6g}"
    fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "FIN": f_text, "NS0": ns0, "NS1": ns1,
              "NS2": ns2, "NS3": ns3, "TSTOP": stop, "DATA": data_name(n, f_text)}
    text = Path(template).read_text()
    for key, value in fields.items():
        if f"@{key}@" not in text:
            raise BenchError(f"the template {template} has no field @{key}@")
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z0-9_]+@", text):
        raise BenchError(f"the template {template} has a field this bench does not fill")
    return text


def check_log(name, done, log):
    """A run's log must show no error and no too small step (ngspice may exit 0 after one)."""
    bad = [line for line in done.text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|singular matrix|no such vector|[Tt]imestep too small", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {bad[:2]}; see {log}")


def simulate(n, f_text, folder, header, netlist, long=False):
    """Write and run the deck of one run (long: its second run, which writes the same data file);
    (deck name, time points, wall s, CPU s)."""
    name = f"div_n{n}_f{f_text}" + ("_long" if long else "")
    path, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / data_name(n, f_text)
    data.unlink(missing_ok=True)
    path.write_text(deck(n, f_text, header, netlist, long=long))
    try:
        done = spice_run.ngspice(path, log, spice_run.simulated(stop_s(n, f_text, long)), cwd=folder)
    except spice_run.RunError as error:
        raise BenchError(f"ngspice could not start on {path.name}: {error}")
    record = [path.name, 0, done.wall_s, done.cpu_s]
    try:
        check_log(path.name, done, log)
    finally:
        RUNS.append(record)          # a failed run's seconds count too
    if data.exists():
        record[1] = max(sum(1 for _ in data.open()) - 1, 0)
    return record


RUNS = []   # [deck, time points, wall seconds, CPU seconds] of every ngspice run, for the record


def too_short(folder, n, f_text, vdd):
    """Whether a run's data file holds fewer fb intervals than the count needs."""
    t, _, fb, _ = divider_count.read_run(folder / data_name(n, f_text))
    return divider_count.counted_intervals(t, fb, vdd) < divider_count.MIN_INTERVALS


def main():
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    if PARALLEL < 1:
        raise BenchError(f"DIVIDER_PARALLEL={PARALLEL}: at least one run at a time")
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            for job in [pool.submit(simulate, n, f, folder, header, netlist) for n, f in runs()]:
                job.result()
            again = [(n, f) for n, f in runs() if too_short(folder, n, f, vdd)]
            for n, f in again:
                print(f"divider bench: N {n} at {float(f) / 1e9:g} GHz counted fewer than "
                      f"{divider_count.MIN_INTERVALS} intervals in {run_cycles(n, f)} input cycles: run again for "
                      f"{run_cycles(n, f, long=True)}", file=sys.stderr)
            for job in [pool.submit(simulate, n, f, folder, header, netlist, True) for n, f in again]:
                job.result()
    finally:
        if RUNS:
            spice_run.write_record(folder / "divider_runs.txt", ["deck", "time_points"], [tuple(r) for r in RUNS],
                                   f"one ngspice run a line, one thread each, up to {PARALLEL} at once; cpu_s its "
                                   "user + system seconds")
    wrong = divider_count.count_all(folder, vdd)
    print(f"wrong_ratios = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, divider_count.CountError, OSError, ValueError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
