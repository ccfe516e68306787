#!/usr/bin/env python3
"""The README's results table: a whole signoff run's spec/table.md with each row's margin added.

    python3 scripts/readme_table.py --run build/signoff/oscsampclk [--readme README.md] [--config CONFIG]

Reads the run's spec/table.md and spec/values.csv as scripts/datasheet.py does (every table row must
be a row of the configuration with its limits and unit, every value line a known row and corner)
and adds two columns to signoff's eight: Margin, the least margin of the row over every value the
run gave it (every corner, temperature and condition: wires2x.Row.margin, the least of value - min
and max - value, in the row's unit; negative is outside), and Margin %, that margin over the
magnitude of the limit it is measured to (blank for a limit of 0, and both blank for a row with no
value). With --readme it replaces, in that file, the one table whose header is signoff's eight
columns, or the same with the two margin columns, and writes the file again; with no --readme it
prints the table. A run whose table.md is missing or garbled, or a README with no such table or
with two, fails (exit 2) and writes nothing.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import wires2x  # noqa: E402

HEAD = datasheet.TABLE_HEAD + ["Margin", "Margin %"]


def least_margin(row, found):
    """(margin, percent) over found [(value, where)], or ("", "") for no value or no limit."""
    worst = wires2x.worst(row, found)
    if worst is None or worst[2] is None:
        return "", ""
    _, _, margin, bar = worst
    pct = wires2x._pct(margin, bar)
    return datasheet._num(margin), "" if pct is None else f"{pct:.3g} %"


def table_lines(run, config, root=ROOT):
    spec = datasheet.read_config(config, root)
    rows = datasheet.read_table(run, spec)
    values, _ = datasheet.read_values(run, spec)
    out = []
    for info in rows:
        found = [pair for (name, _), pairs in values.items() if name == info.row.name for pair in pairs]
        out.append([info.table[key] for key in datasheet.TABLE_HEAD] + list(least_margin(info.row, found)))
    return datasheet._table(HEAD, out)


def replace_table(text, lines):
    """text with its one results table (signoff's header, with or without the margin columns) replaced."""
    heads = {"| " + " | ".join(datasheet.TABLE_HEAD) + " |", "| " + " | ".join(HEAD) + " |"}
    src = text.splitlines()
    starts = [i for i, line in enumerate(src) if line.strip() in heads]
    if len(starts) != 1:
        raise datasheet.DatasheetError(f"the README holds {len(starts)} results tables (signoff's header), not one")
    start = starts[0]
    end = start
    while end < len(src) and src[end].startswith("|"):
        end += 1
    return "\n".join(src[:start] + lines + src[end:]) + ("\n" if text.endswith("\n") else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, help="the whole signoff run's folder (build/signoff/oscsampclk)")
    parser.add_argument("--readme", help="the file whose results table is replaced (README.md)")
    parser.add_argument("--config", default=datasheet.CONFIG)
    parser.add_argument("--root", default=str(ROOT), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        lines = table_lines(args.run, args.config, Path(args.root))
        if args.readme:
            path = Path(args.readme)
            text = replace_table(datasheet._read(path, "the README"), lines)
    except (datasheet.DatasheetError, wires2x.Wires2xError) as exc:
        print(f"readme_table: {exc}", file=sys.stderr)
        return 2
    if args.readme:
        path.write_text(text)
        print(f"wrote the results table of {path} from {args.run}")
    else:
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
