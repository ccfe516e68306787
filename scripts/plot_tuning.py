#!/usr/bin/env python3
"""Plot the DCO's tuning curves from one tuning-bench run: frequency against fine code, every band.

Usage: plot_tuning.py RUN_FOLDER OUT.png [LABEL]
RUN_FOLDER is the tuning bench's folder of a signoff run (build/signoff/oscsampclk/spec/tuning) or of
`signoff sim ... tuning --corner tt,ss,ff --out DIR` (DIR/spec/tuning): one folder a corner and
temperature, CORNER_temp_TEMP, each with the dco_table.csv and tuning_points.csv that
benches/tuning.py writes. LABEL names the run in the plot's title (for example the CI run and its
commit).

What is plotted: the band end points, the rows of dco_table.csv with which = corner, lp 0, prop 0
(every band at fine 0 and at fine 1023, the FLL closed, transistors: schematic netlists in
ngspice), at tt, ss and ff and at -40 and 105 C. Between a band's two simulated points the line
is the period linear in the code, as the FLL makes it and as the bench itself takes it for the fine
gain; no point in between was simulated, and the plot says so. A point that tuning_points.csv marks
as not in regulation (vctrl outside the detector's window) is drawn hollow: the range rows count
only the points in regulation. The 3.0 and 5.0 GHz lines are the range_low and range_high limits.

Fails (exit 1) when a folder, a file, a column, a band's end point or a temperature is missing,
or a row does not read as numbers.
"""

import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402  (matplotlib's own dependency)

CORNERS = ("tt", "ss", "ff")
TEMPS_C = (-40, 105)
BANDS = 8
FINE_MAX = 1023
F_LIMITS_GHZ = (3.0, 5.0)       # range_low (at most 3.0) and range_high (at least 5.0)
TABLE_COLUMNS = ["which", "temp_c", "lp", "band", "fine", "prop", "f_hz", "vctrl_v"]
COLOURS = {-40: "tab:blue", 105: "tab:red"}


class PlotError(Exception):
    pass


def _rows(path, needed):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(needed) <= set(reader.fieldnames):
                raise PlotError(f"{path}: columns {reader.fieldnames}, it needs {needed}")
            rows = list(reader)
    except OSError as exc:
        raise PlotError(f"can't read {path}: {exc}") from exc
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise PlotError(f"{path}:{number}: a line with another number of fields than the header")
    return rows


def read_ends(folder, temp_c):
    """{band: {fine: (f_hz, regulated)}} of the band end points of one run folder."""
    folder = Path(folder)
    ends = {}
    for number, row in enumerate(_rows(folder / "dco_table.csv", TABLE_COLUMNS), start=2):
        if row["which"] != "corner":
            continue
        try:
            lp, band, fine, prop = (int(row[k]) for k in ("lp", "band", "fine", "prop"))
            temp, f_hz = float(row["temp_c"]), float(row["f_hz"])
        except ValueError as exc:
            raise PlotError(f"{folder}/dco_table.csv:{number}: {exc}") from None
        if lp or prop:
            continue
        if temp != temp_c:
            raise PlotError(f"{folder}/dco_table.csv:{number}: temp_c {temp:g}, the folder's is {temp_c:g}")
        if not (0 <= band < BANDS and fine in (0, FINE_MAX)) or not 1e8 < f_hz < 1e11:
            raise PlotError(f"{folder}/dco_table.csv:{number}: band {band} fine {fine} f {f_hz:g} Hz is not a band end point")
        if fine in ends.setdefault(band, {}):
            raise PlotError(f"{folder}/dco_table.csv:{number}: band {band} fine {fine} twice")
        ends[band][fine] = [f_hz, None]
    missing = [f"band {b} fine {c}" for b in range(BANDS) for c in (0, FINE_MAX) if c not in ends.get(b, {})]
    if missing:
        raise PlotError(f"{folder}/dco_table.csv lacks {', '.join(missing)}")
    for number, row in enumerate(_rows(folder / "tuning_points.csv", ["which", "lp", "band", "fine", "prop", "regulated"]), start=2):
        if row["which"] != "corner" or (row["lp"], row["prop"]) != ("0", "0") or row["fine"] not in ("0", str(FINE_MAX)):
            continue
        if row["regulated"] not in ("True", "False"):
            raise PlotError(f"{folder}/tuning_points.csv:{number}: regulated is {row['regulated']!r}")
        try:
            ends[int(row["band"])][int(row["fine"])][1] = row["regulated"] == "True"
        except (KeyError, ValueError):
            raise PlotError(f"{folder}/tuning_points.csv:{number}: band {row['band']} fine {row['fine']} is not in dco_table.csv") from None
    unread = [f"band {b} fine {c}" for b, codes in ends.items() for c, (_, reg) in codes.items() if reg is None]
    if unread:
        raise PlotError(f"{folder}/tuning_points.csv lacks {', '.join(unread)}")
    return {b: {c: tuple(v) for c, v in codes.items()} for b, codes in ends.items()}


def curve(f0, f1, steps=32):
    """Codes and frequencies with the period linear in the code between fine 0 (f0) and FINE_MAX (f1)."""
    codes = [FINE_MAX * k / steps for k in range(steps + 1)]
    return codes, [1.0 / (1.0 / f0 + (1.0 / f1 - 1.0 / f0) * c / FINE_MAX) for c in codes]


def main(folder, out, label=None):
    folder = Path(folder)
    data = {(c, t): read_ends(folder / f"{c}_temp_{t}", t) for c in CORNERS for t in TEMPS_C}
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(9, 6), dpi=100, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        for temp in TEMPS_C:
            colour = COLOURS[temp]
            for band, codes in sorted(data[(corner, temp)].items()):
                (f0, r0), (f1, r1) = codes[0], codes[FINE_MAX]
                x, y = curve(f0, f1)
                ax.plot(x, [f / 1e9 for f in y], color=colour, lw=1.0, label=f"{temp} C" if band == 0 else None)
                for code, f, regulated in ((0, f0, r0), (FINE_MAX, f1, r1)):
                    ax.plot([code], [f / 1e9], "o", ms=3.5, color=colour, mfc=colour if regulated else "white")
                if temp == TEMPS_C[0]:
                    ax.annotate(f"b{band}", (FINE_MAX, f1 / 1e9), xytext=(3, 0), textcoords="offset points",
                                fontsize=6, va="center", color="0.3")
        for f in F_LIMITS_GHZ:
            ax.axhline(f, color="k", lw=0.8, ls="--")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("fine code")
        ax.set_xlim(-40, FINE_MAX * 1.1)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].plot([], [], color="k", lw=0.8, ls="--", label="limits: range_low at most 3.0 GHz,\nrange_high at least 5.0 GHz")
    axes[0].plot([], [], "o", ms=3.5, color="0.4", mfc="white", label="not in regulation")
    axes[0].legend(loc="upper right", fontsize=7)   # tt has room above its fastest band
    title = "oscsampclk DCO tuning, FLL closed: every band's end points at fine 0 and 1023 (transistors, schematic netlists)"
    fig.suptitle("\n".join([title] + ([label] if label else [])), fontsize=8)
    fig.text(0.01, 0.01, "Markers: simulated (hollow: vctrl outside the detector's window, not in regulation). "
             "Lines: the period linear in the code between them, as the FLL sets it; no code in between was simulated. "
             "lp 0, prop 0.", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    # A palette of 128 colours: 40 kB against 147 kB for matplotlib's RGBA, which is near the 150 kB
    # that a plot in docs/ may take; the lines and text look the same at this size.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", facecolor="white")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(out, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:])
    except PlotError as exc:
        print(f"plot_tuning: {exc}", file=sys.stderr)
        sys.exit(1)
