#!/usr/bin/env python3
"""Doubled wire loads: every corner-bearing bench again at every corner with cwire doubled.

On ASAP7 no analog block is drawn, so no layout is extracted; the wire load that every bench's
$SIGNOFF_HEADER sets on each local net (cwire, 0.15 fF at every corner in the specification's
corners) doubled to 0.3 fF stands in for layout. This script runs that repeat and writes
docs/wires2x.md, which sets each row of the specification at each corner beside a base run.

Three ways to call it:

  wires2x.py run --base VALUES.csv --base-commit C --base-date D [--jobs N] [--out DIR] [--doc MD]
      runs  signoff sim CONFIG B1 B2 ... --corner tt,ss,ff --at cwire=0.3e-15 -j N --out DIR
      (the benches: every [[bench]] of the configuration without no_corners; the corners: every
      [[corner]] of the specification), records that run's commit, dates and command in DIR.json,
      then writes the document. It checks the base file and the base commit and date before it
      starts the run, which costs about 2 hours of one core.
  wires2x.py doc --base VALUES.csv --base-commit C --base-date D [--out DIR] [--doc MD]
      writes the document again from a finished run (DIR/spec/values.csv and DIR.json).
  wires2x.py table BASE.csv WIRES2X.csv [--config CONFIG]
      prints the tables alone, from any two values.csv files (what the tests run).

values.csv is what signoff writes in a run's spec/ folder: one line a value, with the columns row,
where, value, unit, netlist. `where` is the corner's name, then the conditions that were changed
(`tt temp=-40`; with --at cwire=0.3e-15, `tt cwire=3e-16 temp=-40`). A row with no value (its
bench crashed, or printed nothing) has no line at all, so the rows come from the specification, not
from the file.

Margin, as signoff judges a row: the least of (value - min) and (max - value) over the row's limits,
in the row's unit; negative is outside. At each corner the worst value is the one with the least
margin (the first of equal ones, in file order). The margin in % is the margin over the magnitude
of the limit that it is measured to, left blank where that limit is 0; the move is the 2x margin
less the base margin, in the unit and in % of the limit that the 2x margin is measured to.

Exit status of run and doc: 1 when a row of a repeated bench has no figure at 2x at a corner where
the row is judged (a run that can't give its figure fails), else 0; rows that miss their limits at
2x are the document's finding, listed at its top.
"""

import argparse
import csv
import datetime
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/oscsampclk.toml"
DEFAULT_BASE = "build/signoff/oscsampclk/spec/values.csv"
DEFAULT_OUT = "build/wires2x/run"
DEFAULT_DOC = "docs/wires2x.md"
# Twice the specification's 0.15 fF a local net: the stand-in for layout named in the
# specification's corners. The `where` column prints it as cwire=3e-16.
AT_NAME, AT_VALUE, AT_TEXT = "cwire", 0.3e-15, "cwire=0.3e-15"
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class Wires2xError(Exception):
    """An input that can't be read as it must be: a garbled csv, an unknown row, a missing setting."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limits(self):
        words = [f"min {self.min:g}" if self.min is not None else "", f"max {self.max:g}" if self.max is not None else ""]
        return ", ".join(w for w in words if w) or "no limit"

    def margin(self, value):
        """(margin, limit it is measured to); (None, None) for a row with no limit."""
        found = [(sign * (value - bar) + 0.0, bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(found, key=lambda pair: pair[0]) if found else (None, None)


@dataclass
class Spec:
    rows: list
    corners: list
    benches: dict           # bench name -> its no_corners reason ("" for a corner-bearing bench)
    cwire: dict = field(default_factory=dict)    # corner -> its cwire (F)

    @property
    def repeated(self):
        return [name for name, reason in self.benches.items() if not reason]


def _load_toml(path, seen, root):
    path = Path(path)
    if path.resolve() in seen:
        raise Wires2xError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise Wires2xError(f"can't read {path}: {exc}") from exc
    parts = [data]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        # signoff's paths are relative to the project's root
        parts += _load_toml(Path(root) / name, seen, root)
    return parts


def read_spec(config, root=ROOT):
    """The rows, corners and benches of a configuration and the files it includes (their paths
    relative to the project's root, as signoff takes them)."""
    parts = _load_toml(config, set(), root)
    rows, corners, benches, cwire = [], [], {}, {}
    for part in parts:
        for entry in part.get("spec", []):
            try:
                rows.append(Row(entry["name"], entry.get("figure", ""), entry.get("unit", ""),
                                entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
                                list(entry.get("corners", []))))
            except KeyError as exc:
                raise Wires2xError(f"a [[spec]] row of {config} has no {exc}") from exc
        corners += [entry["name"] for entry in part.get("corner", [])]
        cwire |= {entry["name"]: entry.get("params", {}).get(AT_NAME) for entry in part.get("corner", [])}
        for entry in part.get("bench", []):
            benches[entry["name"]] = str(entry.get("no_corners", "")).strip() or ""
            if "no_corners" in entry and not benches[entry["name"]]:
                raise Wires2xError(f"bench {entry['name']} has an empty no_corners")
    if not rows or not corners:
        raise Wires2xError(f"{config} and its includes hold no [[spec]] rows or no [[corner]]")
    return Spec(rows, corners, benches, cwire)


def _at_token(word):
    """(name, float value) of a `name=value` word of `where`, or None."""
    name, sep, value = word.partition("=")
    if not sep:
        return None
    try:
        return name, float(value)
    except ValueError:
        return name, value


def read_values(path, spec, at=None):
    """{(row, corner): [(value, where without the corner and the at setting), ...]} in file order.

    at = (name, value): every line must carry it in its `where` (the 2x run); at = None: no line
    may carry the 2x setting (a base run). Fails on a missing column, a line of another length, a
    value that is not a finite number, a row or corner that the specification does not have, or a
    unit other than the row's."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise Wires2xError(f"can't read {path}: {exc}") from exc
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise Wires2xError(f"{path}: the first line must be {','.join(COLUMNS)}, not {','.join(lines[0]) if lines else 'nothing'}")
    rows = {row.name: row for row in spec.rows}
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise Wires2xError(f"{path}:{number}: {len(fields)} fields where {len(COLUMNS)} belong: {fields}")
        name, where, text_value, unit, _ = fields
        if name not in rows:
            raise Wires2xError(f"{path}:{number}: row {name!r} is not in the specification")
        try:
            value = float(text_value)
        except ValueError:
            raise Wires2xError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise Wires2xError(f"{path}:{number}: value {text_value!r} is not finite")
        if unit != rows[name].unit:
            raise Wires2xError(f"{path}:{number}: unit {unit!r}, the row's is {rows[name].unit!r}")
        words = where.split()
        if not words or words[0] not in spec.corners:
            raise Wires2xError(f"{path}:{number}: where {where!r} names no corner of {spec.corners}")
        setting = [w for w in words[1:] if at is not None and _at_token(w) == at]
        if at is not None and not setting:
            raise Wires2xError(f"{path}:{number}: where {where!r} does not carry {at[0]}={at[1]:g}: not a run with doubled wires")
        if at is None and any(_at_token(w) == (AT_NAME, AT_VALUE) for w in words[1:]):
            raise Wires2xError(f"{path}:{number}: where {where!r} carries {AT_NAME}={AT_VALUE:g}: a 2x run, not a base run")
        rest = " ".join(w for w in words[1:] if w not in setting)
        values.setdefault((name, words[0]), []).append((value, rest))
    return values


def worst(row, found):
    """(value, where, margin, limit) of the least margin among found [(value, where)]; the first of
    equal margins. A row with no limit gives its first value and no margin."""
    if not found:
        return None
    best = None
    for value, where in found:
        margin, bar = row.margin(value)
        if best is None or (margin is not None and margin < best[2]):
            best = (value, where, margin, bar)
    return best


def _pct(amount, bar):
    return None if bar is None or bar == 0 or amount is None else 100.0 * amount / abs(bar)


@dataclass
class Line:
    row: Row
    corner: str
    judged: bool                 # the row is judged at this corner (its corners, or every corner)
    base: tuple = None           # worst() of the base run at this corner
    x2: tuple = None             # worst() of the 2x run

    @property
    def moved(self):
        if not (self.base and self.x2) or self.base[2] is None or self.x2[2] is None:
            return None, None
        step = self.x2[2] - self.base[2]
        return step, _pct(step, self.x2[3])

    @property
    def status(self):
        if self.x2 is None:
            return "no figure"
        if self.x2[2] is None:
            return "measured (no limit)"
        word = "met" if self.x2[2] >= 0 else "FAILED" if self.judged and not self.row.stretch else "missed"
        if self.row.stretch:
            word += " (stretch)"
        if not self.judged:
            word += f" (row judged at {', '.join(self.row.corners)} only)"
        return word


def compare(spec, base, x2):
    """A Line for every row of a repeated bench at every corner, in the specification's order."""
    lines = []
    for row in spec.rows:
        if row.bench not in spec.repeated:
            continue
        for corner in spec.corners:
            judged = not row.corners or corner in row.corners
            lines.append(Line(row, corner, judged, worst(row, base.get((row.name, corner), [])),
                              worst(row, x2.get((row.name, corner), []))))
    return lines


def _num(value):
    return "" if value is None else f"{value:.5g}"


def _figure(found, row=None, judged=True):
    if found is None:
        return "no figure" if judged else f"not run (row judged at {', '.join(row.corners)} only)"
    return _num(found[0]) + (f" ({found[1]})" if found[1] else "")


def _margin(found):
    if found is None or found[2] is None:
        return ""
    pct = _pct(found[2], found[3])
    return _num(found[2]) + (f" ({pct:.3g} %)" if pct is not None else "")


def _cell(text):
    return str(text).replace("|", r"\|")


def tables(spec, base, x2):
    """The document's body: what failed at 2x, what gave no figure, the table, and the rows left out."""
    lines = compare(spec, base, x2)
    out = []
    failed = [l for l in lines if l.status == "FAILED"]
    missing = [l for l in lines if l.x2 is None and l.judged]
    stretch = [l for l in lines if l.x2 is not None and l.row.stretch and l.x2[2] is not None and l.x2[2] < 0 and l.judged]
    base_failed = [l for l in lines if l.judged and not l.row.stretch and l.base and l.base[2] is not None and l.base[2] < 0]
    out += ["## What failed at 2x", ""]
    out += [f"- {l.row.name} at {l.corner}: {_figure(l.x2)} {l.row.unit} against {l.row.limits}, margin {_margin(l.x2)}"
            .replace("  ", " ") for l in failed] or ["- no binding row missed its limits at 2x"]
    out += ["", "## No figure at 2x", ""]
    out += [f"- {l.row.name} at {l.corner} (bench {l.row.bench}): no figure" for l in missing] or ["- every row gave a figure at 2x"]
    out += ["", "## Stretch rows missed at 2x", ""]
    out += [f"- {l.row.name} at {l.corner}: {_figure(l.x2)} {l.row.unit} against {l.row.limits}".replace("  ", " ") for l in stretch] or ["- none"]
    out += ["", "## Binding rows already missed in the base run", ""]
    out += [f"- {l.row.name} at {l.corner}: {_figure(l.base)} {l.row.unit} against {l.row.limits}".replace("  ", " ") for l in base_failed] or ["- none"]
    out += ["", "## Every row at every corner", "",
            "Margin: distance to the nearest limit, in the row's unit (negative: outside), and in % of that limit "
            "(blank for a limit of 0). Moved: the 2x margin less the base margin, in the unit and in % of the limit "
            "that the 2x margin is measured to. Where a corner has several values (the tuning rows at -40 and 105 C) "
            "the worst is given, with its condition.", "",
            "| Row | Figure | Limits | Unit | Kind | Corner | Base | Base margin | 2x | 2x margin | Moved | At 2x |",
            "|---" * 12 + "|"]
    for l in lines:
        step, pct = l.moved
        moved = "" if step is None else _num(step) + (f" ({pct:+.3g} %)" if pct is not None else "")
        out.append("| " + " | ".join(_cell(c) for c in [
            l.row.name, l.row.figure, l.row.limits, l.row.unit or "(count)", "stretch" if l.row.stretch else "binding",
            l.corner, _figure(l.base, l.row, l.judged), _margin(l.base), _figure(l.x2), _margin(l.x2), moved, l.status]) + " |")
    left = [row for row in spec.rows if row.bench not in spec.repeated]
    if left:
        out += ["", "## Rows not repeated at 2x", "",
                "| Row | Figure | Limits | Unit | Why | Base (worst) | Base margin |", "|---" * 7 + "|"]
        for row in left:
            why = (f"bench {row.bench} has no_corners" if row.bench in spec.benches
                   else f"the configuration has no [[bench]] {row.bench}")
            found = worst(row, [v for (name, _), vs in base.items() if name == row.name for v in vs])
            out.append("| " + " | ".join(_cell(c) for c in [row.name, row.figure, row.limits, row.unit or "(count)", why,
                                                             _figure(found), _margin(found)]) + " |")
        out += [""] + [f"no_corners of bench {name}: {reason}" for name, reason in spec.benches.items()
                       if reason and name in {row.bench for row in left}]
    return "\n".join(out) + "\n", lines


# ---- provenance and the run ----

def tree_state(root=ROOT):
    """(commit, with '+ uncommitted changes' when git status shows a tracked file changed)."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as exc:
        raise Wires2xError(f"can't read the tree's commit: {exc}") from exc
    return head + (" + uncommitted changes" if status.strip() else "")


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def sim_command(spec, config, jobs, out):
    if not spec.repeated:
        raise Wires2xError(f"{config} has no [[bench]] without no_corners")
    if any(value is None or not math.isclose(2 * value, AT_VALUE) for value in spec.cwire.values()):
        raise Wires2xError(f"{AT_TEXT} is not twice every corner's cwire ({spec.cwire})")
    return ["signoff", "sim", str(config), *spec.repeated, "--corner", ",".join(spec.corners),
            "--at", AT_TEXT, "-j", str(jobs), "--out", str(out)]


def _base_checked(args, spec):
    if not args.base_commit.strip() or not args.base_date.strip():
        raise Wires2xError("the base run's commit and date are needed (--base-commit, --base-date; "
                           "make wires2x BASE_COMMIT=... BASE_DATE=...): the document names both runs")
    return read_values(args.base, spec)


# ---- the oscillator gain that the loop sees ----
# benches/loop.py writes loop_preset.txt in each corner's run folder: "corner tt: band 2 fine 598
# rband 1 vctrl ... kdco 0.705 MHz/LSB ...", its fine gain at the preset measured in that run, and
# on a second line the preset-phase run's period ("preset-phase run: ..."), which is not read here.
PRESET_RE = re.compile(r"^corner (\S+): band (\d+) fine (\d+) .*\bkdco ([-+0-9.eE]+) MHz/LSB")


def loop_gains(run_root):
    """{corner: (band, fine, kdco MHz/LSB)} from the loop bench's loop_preset.txt files under a
    run's folder (RUN/spec/loop/*/); {} when the run has none. A file that is there but does not
    read as the loop bench writes it raises."""
    found = {}
    for path in sorted(Path(run_root).glob("spec/loop/*/loop_preset.txt")):
        text = path.read_text().strip()
        lines = text.splitlines()
        match = PRESET_RE.match(lines[0]) if lines else None
        if not match or not all(line.startswith("preset-phase run: ") for line in lines[1:]) or len(lines) > 2:
            raise Wires2xError(f"{path}: not a loop bench preset line: {text[:120]!r}")
        corner = match[1]
        if corner in found:
            raise Wires2xError(f"{path}: a second preset for corner {corner}")
        found[corner] = (int(match[2]), int(match[3]), float(match[4]))
    return found


def gains_section(corners, base_gains, x2_gains):
    """The loop bench's measured fine gain at the preset in both runs, a row a corner."""
    out = ["## The oscillator gain that the loop sees", "",
           "The transistor loop's gains are the logic's register settings (benches/loop.py LOGIC, the same in "
           "both runs); what the doubled wires change is the oscillator gain under them. The loop bench measures "
           "its fine gain at the 4 GHz preset (loop_preset.txt) in each run, and the loop model of that bench "
           "runs on it; the model bench's bandwidth rows run on the committed model/params, and its row "
           "model_params (above) gives how far that run's DCO lies from them.", "",
           "| corner | base: band / fine | base: kdco MHz/LSB | 2x: band / fine | 2x: kdco MHz/LSB | moved |",
           "|---|---|---|---|---|---|"]
    for corner in corners:
        b, x = base_gains.get(corner), x2_gains.get(corner)
        cells = [corner]
        cells += [f"{b[0]} / {b[1]}", f"{b[2]:.4g}"] if b else ["no loop_preset.txt", ""]
        cells += [f"{x[0]} / {x[1]}", f"{x[2]:.4g}"] if x else ["no loop_preset.txt", ""]
        cells.append(f"{100 * (x[2] - b[2]) / b[2]:+.1f} %" if b and x and b[2] else "")
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def failure_notes(root=ROOT):
    """The design-failure notes (docs/failures/*.md) that speak of this repeat (they name `make
    wires2x`): [(path relative to root, title)], the title the note's first line without its #."""
    out = []
    for path in sorted(Path(root).glob("docs/failures/*.md")):
        text = path.read_text()
        if "make wires2x" not in text:
            continue
        first = text.split("\n", 1)[0].strip()
        if not first.startswith("#"):
            raise Wires2xError(f"{path}: a failure note starts with its title (# ...)")
        out.append((str(path.relative_to(root)), first.lstrip("#").strip()))
    return out


def notes_section(notes):
    lines = ["## Failure notes on this repeat", "",
             "The notes under docs/failures that name this repeat, with the cause and the fix of what failed "
             "(read at the time this document was written):", ""]
    lines += [f"- {path}: {title}" for path, title in notes] or ["- none"]
    return "\n".join(lines) + "\n"


def write_doc(args, spec, base, provenance):
    x2_path = Path(provenance["out"]) / "spec" / "values.csv"
    x2 = read_values(x2_path, spec, (AT_NAME, AT_VALUE))
    body, lines = tables(spec, base, x2)
    head = [
        "# Doubled wire loads: the corner-bearing rows at 2x cwire",
        "",
        f"Generated by scripts/wires2x.py (make wires2x) as `{provenance['script']}`; do not edit by hand.",
        "",
        "On ASAP7 no analog block is drawn, so there is no extracted layout. The benches' wire load on every "
        f"local net (cwire, {', '.join(sorted({f'{v * 1e15:g}' for v in spec.cwire.values()}))} fF at every corner of the "
        f"specification) doubled to {AT_VALUE * 1e15:g} fF stands in "
        "for it: every bench that bears a corner was run again at every corner with that load, and each row of the "
        "specification is set here beside the base run.",
        "",
        "| | base run | 2x wires run |",
        "|---|---|---|",
        f"| commit | {_cell(args.base_commit)} | {_cell(provenance['commit'])} |",
        f"| date | {_cell(args.base_date)} | {_cell(provenance['started'])} to {_cell(provenance['ended'])} |",
        f"| command | `{_cell(args.base_command)}` | `{_cell(provenance['command'])}` |",
        f"| values | {_cell(args.base)} | {_cell(x2_path)} |",
        "",
        f"The 2x run: benches {', '.join(provenance['benches'])} at {', '.join(provenance['corners'])}; signoff sim exited "
        f"{provenance['exit']}; {provenance['wall_minutes']:.0f} minutes wall at -j {provenance['jobs']}."
        + (f" The tree changed while it ran: at its end {provenance['commit_end']}." if provenance.get("commit_end") != provenance["commit"] else ""),
        "",
        "",
    ]
    base_root = Path(args.base).resolve().parent.parent          # RUN/spec/values.csv -> RUN
    gains = gains_section(spec.corners, loop_gains(base_root), loop_gains(provenance["out"]))
    doc = Path(args.doc)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(head) + body + "\n" + gains + "\n" + notes_section(failure_notes()))
    failed = [l for l in lines if l.status == "FAILED"]
    missing = [l for l in lines if l.x2 is None and l.judged]
    print(f"wrote {doc}: {len(lines)} row-corners, {len(failed)} failed at 2x, {len(missing)} with no figure at 2x")
    return 1 if missing else 0


def cmd_run(args):
    if Path.cwd().resolve() != ROOT:
        raise Wires2xError(f"run it from the project's root {ROOT}, as signoff is run")
    spec = read_spec(args.config)
    base = _base_checked(args, spec)      # before the two-hour run, not after it
    command = sim_command(spec, args.config, args.jobs, args.out)
    provenance = {"script": shlex.join(["scripts/wires2x.py", *sys.argv[1:]]), "command": shlex.join(command),
                  "benches": spec.repeated, "corners": spec.corners, "jobs": args.jobs, "out": str(args.out), "commit": tree_state(), "started": now()}
    print(provenance["command"], flush=True)
    began = time.monotonic()
    exit_code = subprocess.run(command).returncode
    provenance |= {"exit": exit_code, "ended": now(), "commit_end": tree_state(),
                   "wall_minutes": (time.monotonic() - began) / 60}
    record = Path(f"{args.out}.json")
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(provenance, indent=1) + "\n")
    if not (Path(args.out) / "spec" / "values.csv").exists():
        raise Wires2xError(f"signoff sim exited {exit_code} and left no {args.out}/spec/values.csv")
    return write_doc(args, spec, base, provenance)


def cmd_doc(args):
    spec = read_spec(args.config)
    base = _base_checked(args, spec)
    record = Path(f"{args.out}.json")
    try:
        provenance = json.loads(record.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise Wires2xError(f"can't read the 2x run's record {record}: {exc}") from exc
    provenance["script"] = shlex.join(["scripts/wires2x.py", *sys.argv[1:]])
    return write_doc(args, spec, base, provenance)


def cmd_table(args):
    spec = read_spec(args.config)
    body, _ = tables(spec, read_values(args.base, spec), read_values(args.wires2x, spec, (AT_NAME, AT_VALUE)))
    sys.stdout.write(body)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "doc"):
        one = commands.add_parser(name)
        one.add_argument("--config", default=CONFIG)
        one.add_argument("--base", default=DEFAULT_BASE, help="the base run's spec/values.csv")
        one.add_argument("--base-commit", default="", help="the commit that the base run ran (required)")
        one.add_argument("--base-date", default="", help="the base run's date (required)")
        one.add_argument("--base-command", default=f"signoff run {CONFIG}", help="the command of the base run")
        one.add_argument("--out", default=DEFAULT_OUT, help="the 2x run's folder (its record is OUT.json)")
        one.add_argument("--doc", default=DEFAULT_DOC)
        if name == "run":
            one.add_argument("--jobs", "-j", type=int, default=os.cpu_count() or 1)
    table = commands.add_parser("table")
    table.add_argument("base")
    table.add_argument("wires2x")
    table.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)
    try:
        return {"run": cmd_run, "doc": cmd_doc, "table": cmd_table}[args.command](args)
    except Wires2xError as exc:
        print(f"wires2x: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
