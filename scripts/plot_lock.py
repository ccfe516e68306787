#!/usr/bin/env python3
"""Plot the lock transient of one loop-bench run: phase error and codes against time.

Usage: plot_lock.py RUN_FOLDER OUT.png [LABEL]
LABEL names the run in the plot's title (for example the CI run and its commit).
RUN_FOLDER is the loop bench's run folder (signoff leaves it under build/signoff/); the plot reads
its loop_cycles.csv (one row a reference cycle, written by benches/loop.py) and loop_preset.txt.
The figures come from the transistor loop (schematic netlists in ngspice, logic co-simulated);
the plot says so, and names the run.
"""

import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from loop import PROP_LSB  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, out, label=None):
    folder = Path(folder)
    rows = list(csv.DictReader(open(folder / "loop_cycles.csv")))
    if not rows:
        raise SystemExit(f"{folder}/loop_cycles.csv holds no cycles")
    t = [float(r["time_ns"]) for r in rows]
    err = [float(r["phase_error_ps"]) for r in rows]
    fine = [int(r["fine"]) for r in rows]
    prop = [int(r["prop"]) for r in rows]
    lock = [int(r["lock"]) for r in rows]
    preset = (folder / "loop_preset.txt").read_text().strip()
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, dpi=100)
    a.plot(t, err, ".-", ms=3, lw=0.8, label="phase error (feedback - reference)")
    window = 25.0
    a.axhspan(-window, window, color="tab:green", alpha=0.12, label=f"lock window +-{window:g} ps")
    a.set_ylabel("phase error (ps)")
    a.legend(loc="upper right", fontsize=8)
    a.grid(alpha=0.3)
    # the prop unit in fine LSBs, as the loop bench takes it (benches/loop.py PROP_LSB)
    b.step(t, [f + PROP_LSB * p for f, p in zip(fine, prop)], where="post", lw=0.8,
           label=f"fine + {PROP_LSB:g} prop (code)")
    b2 = b.twinx()
    b2.step(t, lock, where="post", color="tab:red", lw=1.0, label="lock flag")
    b2.set_ylim(-0.1, 1.5)
    b2.set_yticks([0, 1])
    b2.set_ylabel("lock")
    b.set_ylabel("fine code")
    b.set_xlabel("time (ns)")
    b.grid(alpha=0.3)
    b.legend(loc="upper left", fontsize=8)
    b2.legend(loc="upper right", fontsize=8)
    title = "oscsampclk lock transient, transistor loop with logic co-simulated (schematic, no noise)"
    lines = [title] + ([label] if label else []) + textwrap.wrap(preset, 110)
    fig.suptitle("\n".join(lines), fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
