#!/usr/bin/env python3
"""docs/ripple-sweep.md from the six run folders of `make ripple-sweep`.

make ripple-sweep runs the ripple bench (benches/ripple.py) at tt with 5 mV of supply ripple at 10,
50 and 200 MHz in both bias modes (lp 0 and lp 1), one `signoff sim` a point, each into its own
folder RUNS/ripple_<MHz>mhz_lp<lp> (the bench's files in its spec/ripple/tt_temp_25.0), with the point's
record beside it as RUNS/ripple_<MHz>mhz_lp<lp>.txt: `key value` lines commit, changes (the count
of `git status --porcelain` lines when it started), started, command, ended and exit.

Read from each point (a missing or garbled input fails; nothing is estimated or filled in):
- the record;
- command.log: dj_pp_ps and tone_pp_ps, each printed once as `name = number`, and the simulated ns
  of each ngspice run (`running NAME.sp, X ns simulated`);
- ripple_preset.txt: the frequency and the mode the bench ran (they must be the point's), its
  windows, the preset's band and fine code, the fine code's range over the run, the phase error at
  the detector over the measured window (or the lost lock) and cal_fail;
- ripple_runs.txt: the runs' CPU seconds (its `total cpu_s` line);
- ripple_edges.csv: the TIE of every rising edge of the ADC clock in the measured window, for the
  peak-to-peak over its first and its last ripple period (a settling check: the bench's dj_pp_ps
  spans them all).
Beside the preset, the code for 4 GHz at N = 16 that the committed model parameters of tt give in
the run's mode and band (model/params/tt.txt: P = t0 + fine tfine + prop tprop with prop
dithering about 1/2), the check that the preset is that mode's.

A point with no figure is listed with the bench's last error line, and the script exits 1 (after
writing the document); any input it can't read stops it with exit 2 and no document.

Usage: scripts/ripple_sweep.py [--runs build/signoff/ripple_sweep] [--doc docs/ripple-sweep.md]
                               [--params model/params/tt.txt]
"""

import argparse
import csv
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop as model_loop  # noqa: E402

POINTS_MHZ = (10, 50, 200)
MODES = (0, 1)
MODE_NAMES = {0: "low noise", 1: "low power"}
CORNER = "tt"
# the bench's folder under each point's spec/ripple: make ripple-sweep runs --corner tt --at temp=25,
# which signoff names tt_temp_25.0 (tt alone where a run has no --at)
BENCH_FOLDERS = ("tt_temp_25.0", "tt")
RIPPLE_MV = 5.0
ROW_MHZ, ROW_LP, ROW_MAX_PS = 50, 0, 30.0     # the specification's ripple row: 50 MHz, lp 0, at most 30 ps
MODEL_APART_LSB = 4.0                         # a preset this far from the model's code is named below the table
F_TARGET_PS = 250.0                           # 4 GHz: the period that the preset is set for (N = 16)
RECORD_KEYS = ("commit", "changes", "started", "command", "ended", "exit")
DEFAULT_RUNS = "build/signoff/ripple_sweep"
DEFAULT_DOC = "docs/ripple-sweep.md"
DEFAULT_PARAMS = "model/params/tt.txt"


class SweepError(Exception):
    """An input that is missing or can't be read as it must be."""


def point_name(mhz, lp):
    return f"ripple_{mhz}mhz_lp{lp}"


def read_record(path):
    """The point's record: {key: value} for every key of RECORD_KEYS, each once."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise SweepError(f"can't read the run's record {path}: {exc}") from exc
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, _, value = line.partition(" ")
        if key not in RECORD_KEYS:
            raise SweepError(f"{path}: unknown line {line!r}")
        if key in out:
            raise SweepError(f"{path}: {key} given twice")
        out[key] = value.strip()
    missing = [k for k in RECORD_KEYS if not out.get(k)]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    for key in ("changes", "exit"):
        if not re.fullmatch(r"\d+", out[key]):
            raise SweepError(f"{path}: {key} {out[key]!r} is not a count")
    return out


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {what} = {text!r} is not a number")
    if not math.isfinite(value):
        raise SweepError(f"{where}: {what} = {text!r} is not finite")
    return value


def read_figures(log_path):
    """(figures {dj_pp_ps, tone_pp_ps} or None when the bench printed neither, simulated ns by run,
    the bench's last error line or None). One figure without the other, a figure printed twice or
    one that is not a finite number fails."""
    try:
        text = Path(log_path).read_text()
    except OSError as exc:
        raise SweepError(f"can't read {log_path}: {exc}") from exc
    figures = {}
    for name in ("dj_pp_ps", "tone_pp_ps"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) > 1:
            raise SweepError(f"{log_path}: {name} printed {len(found)} times")
        if found:
            figures[name] = _number(found[0], name, log_path)
    if len(figures) == 1:
        raise SweepError(f"{log_path}: {', '.join(figures)} alone was printed")
    simulated = {}
    for deck, ns in re.findall(r"(?m)^ripple bench: running (\S+)\.sp, (\S+) ns simulated$", text):
        simulated[deck] = _number(ns, f"{deck}'s simulated ns", log_path)
    errors = [line for line in text.splitlines() if "failed" in line or "Error" in line or "error" in line]
    return (figures or None), simulated, (errors[-1].strip() if errors else None)


@dataclass
class Preset:
    mhz: float
    lp: int
    settle_ns: float
    measure_ns: float
    band: int
    fine: int
    fine_lo: int
    fine_hi: int
    window_start_ns: float
    window_end_ns: float
    lock: str          # the phase error at the detector over the window, or the lost lock
    cal_fail: str


def read_preset(path):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise SweepError(f"can't read {path}: {exc}") from exc

    def one(pattern, what):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise SweepError(f"{path}: {what} found {len(found)} times, not once")
        return found[0]

    mhz, lp, settle, measure = one(r"^ripple \S+ mV at (\S+) MHz, lp (\d); settling (\S+) ns and measured (\S+) ns",
                                   "the ripple's frequency, mode and windows")
    band, fine = one(r"^corner \S+: band (\d+) fine (\d+) ", "the preset")
    lo, hi = one(r"fine code (\d+) to (\d+) over the run", "the fine code's range")
    start, end = one(r"^measured window (\S+) to (\S+) ns,", "the measured window")
    lock, cal = one(r"^(.*); cal_fail (low|flagged)$", "the lock record")
    phase_range = re.search(r"phase error at the detector in the window (\S+) to (\S+) ps \((within|outside) the loop "
                            r"bench's (\S+) ps lock window\)", lock)
    if phase_range and lock.startswith("no cycle slip"):
        lock_text = f"{phase_range[1]} to {phase_range[2]} ps" + (
            f" (outside the loop bench's +-{phase_range[4]} ps lock window)" if phase_range[3] == "outside" else "")
    else:
        lock_text = "lost lock: " + lock
    return Preset(mhz=_number(mhz, "the ripple's frequency", path), lp=int(lp),
                  settle_ns=_number(settle, "settling", path), measure_ns=_number(measure, "measured", path),
                  band=int(band), fine=int(fine), fine_lo=int(lo), fine_hi=int(hi),
                  window_start_ns=_number(start, "window start", path), window_end_ns=_number(end, "window end", path),
                  lock=lock_text, cal_fail=cal)


def read_cpu_s(path):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise SweepError(f"can't read {path}: {exc}") from exc
    found = re.findall(r"(?m)^total cpu_s (\S+) wall_s (\S+) runs (\d+)$", text)
    if len(found) != 1:
        raise SweepError(f"{path}: no single `total cpu_s ... wall_s ... runs N` line")
    return _number(found[0][0], "total cpu_s", path), _number(found[0][1], "total wall_s", path)


def read_edges(path):
    """(times in ns, TIE in ps) from ripple_edges.csv: its header time_ns,tie_ps, then increasing
    finite times and finite values, 8 rows at least."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as exc:
        raise SweepError(f"can't read {path}: {exc}") from exc
    if not rows or rows[0] != ["time_ns", "tie_ps"]:
        raise SweepError(f"{path}: the header is not time_ns,tie_ps")
    times, values = [], []
    for k, row in enumerate(rows[1:], 2):
        if len(row) != 2:
            raise SweepError(f"{path}:{k}: {len(row)} fields, not 2")
        times.append(_number(row[0], "time_ns", f"{path}:{k}"))
        values.append(_number(row[1], "tie_ps", f"{path}:{k}"))
    if len(times) < 8:
        raise SweepError(f"{path}: {len(times)} edges, 8 at least are needed")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise SweepError(f"{path}: the times do not increase")
    return times, values


def period_pp(times, values, start_ns, end_ns, mhz):
    """Peak-to-peak (ps) of the TIE over the first and over the last whole ripple period of the
    window [start_ns, end_ns]. The window must hold a whole number of periods (within 0.1 %), two
    at least, and the edges must reach both ends of each period (within 1 ns)."""
    period = 1e3 / mhz
    count = (end_ns - start_ns) / period
    if round(count) < 2 or abs(count - round(count)) > 1e-3:
        raise SweepError(f"a measured window of {end_ns - start_ns:g} ns is not two or more whole periods of {mhz:g} MHz")
    out = []
    for k in (0, round(count) - 1):
        lo, hi = start_ns + k * period, start_ns + (k + 1) * period
        inside = [v for t, v in zip(times, values) if lo <= t <= hi]
        reach = [t for t in times if lo <= t <= hi]
        if len(inside) < 2 or reach[0] - lo > 1.0 or hi - reach[-1] > 1.0:
            raise SweepError(f"the edges do not cover the ripple period {lo:g} to {hi:g} ns")
        out.append(max(inside) - min(inside))
    return tuple(out)


def trend(times, values):
    """Least-squares slope of the TIE (ps a ns) over the window: a loop that holds the frequency
    has none over whole ripple periods; one that walks (a frequency error it does not pull in) has."""
    n = len(times)
    mt, mv = sum(times) / n, sum(values) / n
    return sum((t - mt) * (v - mv) for t, v in zip(times, values)) / sum((t - mt) ** 2 for t in times)


def model_code(params, lp, band):
    """The fine code for a 250 ps period in mode lp and band, prop dithering about 1/2."""
    t0, tfine = params[f"t0_ps_lp{lp}_band{band}"], params[f"tfine_ps_lp{lp}_band{band}"]
    return (F_TARGET_PS - t0 - params[f"tprop_ps_lp{lp}"] / 2) / tfine


@dataclass
class Point:
    mhz: int
    lp: int
    record: dict
    figures: dict       # None: the bench printed none
    error: str
    simulated: dict
    preset: Preset = None
    cpu_s: float = None
    wall_s: float = None
    pp_periods: tuple = None
    trend: float = None
    model_fine: float = None


def bench_folder(runs, name):
    """The point's one bench folder (BENCH_FOLDERS) under RUNS/NAME/spec/ripple: another, or more
    than one (the bench run at other conditions too), fails; none gives the first name."""
    root = Path(runs) / name / "spec" / "ripple"
    found = sorted(p.name for p in root.iterdir() if p.is_dir()) if root.is_dir() else []
    if len(found) > 1 or (found and found[0] not in BENCH_FOLDERS):
        raise SweepError(f"{root} holds {', '.join(found)}: one run a point, at tt 25 C ({' or '.join(BENCH_FOLDERS)})")
    return root / (found[0] if found else BENCH_FOLDERS[0])


def read_point(runs, mhz, lp, params):
    name = point_name(mhz, lp)
    record = read_record(Path(runs) / f"{name}.txt")
    folder = bench_folder(runs, name)
    if record["exit"] != "0" and not (folder / "command.log").exists():
        # signoff stopped before the bench wrote its log (or without a folder at all)
        return Point(mhz, lp, record, None, f"signoff sim left no {folder / 'command.log'}", {})
    figures, simulated, error = read_figures(folder / "command.log")
    point = Point(mhz, lp, record, figures, error, simulated)
    if figures is None:
        return point
    if record["exit"] != "0":
        raise SweepError(f"{name}: signoff sim exited {record['exit']} but the bench printed its figures")
    p = read_preset(folder / "ripple_preset.txt")
    if abs(p.mhz - mhz) > 1e-9 * mhz or p.lp != lp:
        raise SweepError(f"{folder}: the bench ran {p.mhz:g} MHz, lp {p.lp}, not the point's {mhz} MHz, lp {lp}")
    point.preset = p
    point.cpu_s, point.wall_s = read_cpu_s(folder / "ripple_runs.txt")
    times, values = read_edges(folder / "ripple_edges.csv")
    point.pp_periods = period_pp(times, values, p.window_start_ns, p.window_end_ns, mhz)
    point.trend = trend(times, values)
    dj = max(values) - min(values)
    if abs(dj - figures["dj_pp_ps"]) > 0.002 + 1e-4 * abs(dj):
        raise SweepError(f"{folder}: ripple_edges.csv spans {dj:.4f} ps, the bench printed dj_pp_ps = {figures['dj_pp_ps']}")
    point.model_fine = model_code(params, lp, p.band)
    return point


def _cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def _commit(record):
    return record["commit"] + (f" + {record['changes']} uncommitted changes" if record["changes"] != "0" else "")


def write_doc(points, doc, runs, script_command, params_path):
    runs_text = str(runs)
    lines = [
        f"# Supply ripple at {', '.join(str(m) for m in POINTS_MHZ)} MHz in both bias modes ({CORNER})",
        "",
        f"Generated by scripts/ripple_sweep.py (make ripple-sweep) as `{script_command}` from the run folders under "
        f"{runs_text}; do not edit by hand.",
        "",
        f"The ripple bench (benches/ripple.py): {RIPPLE_MV:g} mV amplitude of supply ripple on the analog top's supply, "
        "the loop closed on transistors with the logic co-simulated, locked from a locked preset at its tracking gains; "
        "the ADC clock's time interval error (TIE) against the reference's grid over the measured window. dj_pp_ps is "
        "its peak-to-peak, tone_pp_ps twice the amplitude of its fitted sinusoid at the ripple's frequency. Every figure "
        "here comes from the schematic (pre-layout: the eight leaf cells' netlists with their wire loads) at "
        f"{CORNER} only, in noiseless runs: deterministic jitter, not random jitter. The specification's ripple row "
        f"(at most {ROW_MAX_PS:g} ps) is the {ROW_MHZ} MHz, lp {ROW_LP} point; the others have no limit.",
        "",
        "The windows start at the loop's first acting edge: 20 ns to settle, then two ripple periods measured, or the "
        "fewest whole periods that span 40 ns where two are shorter (benches/ripple.py windows()). The frequency and the "
        "mode come from OSC_RIPPLE_HZ and OSC_RIPPLE_LP, which make ripple-sweep alone sets. \"first / last period\" is "
        "the TIE's peak-to-peak over the first and over the last ripple period of the window. The preset's fine code "
        f"stands beside the code for 4 GHz that the committed model parameters give in the same mode and band "
        f"({params_path}).",
        "",
        "| ripple | mode | dj_pp_ps | tone_pp_ps | first / last period, ps | TIE trend, ps/ns | phase error at the "
        "detector | preset band, fine (model) | fine code in the run | settled / measured | simulated | one-core minutes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    failed = []
    for pt in points:
        mode = f"lp {pt.lp} ({MODE_NAMES[pt.lp]})"
        simulated = sum(pt.simulated.values())
        if pt.figures is None:
            failed.append(pt)
            lines.append(f"| {pt.mhz} MHz | {mode} | no figure | no figure | | | | | | | {simulated:.1f} ns | |")
            continue
        p = pt.preset
        lines.append(
            f"| {pt.mhz} MHz | {mode} | {pt.figures['dj_pp_ps']:.3f} | {pt.figures['tone_pp_ps']:.3f} | "
            f"{pt.pp_periods[0]:.3f} / {pt.pp_periods[1]:.3f} | {pt.trend:+.4f} | {_cell(p.lock)}"
            f"{'' if p.cal_fail == 'low' else ', cal_fail flagged'} | {p.band}, {p.fine} ({pt.model_fine:.1f}) | "
            f"{p.fine_lo} to {p.fine_hi} | {p.settle_ns:g} / {p.measure_ns:g} ns | {simulated:.1f} ns | "
            f"{pt.cpu_s / 60:.1f} |")
    lines += ["", "\"simulated\" adds every ngspice run of the point (its two preset runs, the preset-phase run and the "
              "ripple run); one-core minutes are their CPU time (ripple_runs.txt), one thread each.", ""]
    apart = [pt for pt in points if pt.preset is not None and abs(pt.preset.fine - pt.model_fine) > MODEL_APART_LSB]
    if apart:
        lines += [f"The transistor preset and the committed model parameters' code lie more than {MODEL_APART_LSB:g} fine "
                  "LSB apart at: " + ", ".join(f"{pt.mhz} MHz lp {pt.lp} ({pt.preset.fine - pt.model_fine:+.1f} LSB)"
                                              for pt in apart)
                  + ". The bench runs at its own preset; the model's low-power rows run on the parameters.", ""]
    outside = [pt for pt in points if pt.preset is not None and (pt.preset.lock.startswith("lost lock")
                                                                 or "outside" in pt.preset.lock)]
    if outside:
        lines += ["Outside the loop bench's lock window or out of lock in the measured window: "
                  + ", ".join(f"{pt.mhz} MHz lp {pt.lp}" for pt in outside)
                  + ". A phase that swings with the ripple leaves little trend in the TIE over whole ripple periods (a sine of amplitude A adds at most 12 A / (2 pi f W^2) over a window W); "
                  "one that walks (a frequency error that the tracking gains do not pull in) does, and then the TIE "
                  "holds that walk as well as the ripple's response.", ""]
    if failed:
        lines += ["## Points with no figure", ""]
        lines += [f"- {pt.mhz} MHz, lp {pt.lp}: signoff sim exited {pt.record['exit']}; "
                  f"{_cell(pt.error or 'the bench printed no figure and no error line')}" for pt in failed]
        lines.append("")
    lines += ["## The runs", "", "| point | commit | started | ended | command | exit |", "|---|---|---|---|---|---|"]
    for pt in points:
        r = pt.record
        lines.append(f"| {pt.mhz} MHz, lp {pt.lp} | {_cell(_commit(r))} | {_cell(r['started'])} | {_cell(r['ended'])} | "
                     f"`{_cell(r['command'])}` | {r['exit']} |")
    total = sum(pt.cpu_s for pt in points if pt.cpu_s is not None)
    lines += ["", f"In all {total / 60:.1f} one-core minutes over the points with figures.", "",
              "## Not run", "",
              "ss and ff, the temperature ends (-40 and 105 C), other amplitudes than 5 mV, other frequencies than these "
              "three, doubled wire loads; a ripple on the logic's or the reference's supply (both stay clean in this "
              "bench).", ""]
    Path(doc).parent.mkdir(parents=True, exist_ok=True)
    Path(doc).write_text("\n".join(lines))
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default=DEFAULT_RUNS, help="the folder that holds the six points' folders and records")
    parser.add_argument("--doc", default=DEFAULT_DOC)
    parser.add_argument("--params", default=DEFAULT_PARAMS, help="the committed model parameters of tt")
    args = parser.parse_args(argv)
    command = shlex.join(["scripts/ripple_sweep.py", *(sys.argv[1:] if argv is None else argv)])
    try:
        params = model_loop.read_params(args.params)
        points = [read_point(args.runs, mhz, lp, params) for mhz in POINTS_MHZ for lp in MODES]
    except (SweepError, model_loop.ParamsError) as exc:
        print(f"ripple_sweep: {exc}", file=sys.stderr)
        return 2
    failed = write_doc(points, args.doc, args.runs, command, args.params)
    print(f"wrote {args.doc}: {len(points) - len(failed)} of {len(points)} points with figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
