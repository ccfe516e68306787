#!/usr/bin/env python3
"""Bench pushing: the frequency change per 1 % of supply with the FLL closed at 3.0, 4.0 and
5.0 GHz, the output's range, at one corner.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR; its decks are
benches/dco_closed.sp (the DCO's four leaf cells with the divider, tspc_div2 and its three div23_cell,
on p0 and clk_buf with 20 fF on n0 and p0), filled by benches/dco_closed.py with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Low-noise mode (lp = 0), prop = 1, rband = 1.

For each target, 4 GHz first:
1. Codes. One deck runs the DCO at fine - SPAN_LSB and fine + SPAN_LSB (T_CAL_S each, frequency
   over the last T_CAL_READ_S), and the code for the target is interpolated in the period (the
   FLL makes the period linear in Csw). A code outside the band's fine range moves the band by the
   code's distance in band steps, once; the interpolated start state (vctrl, vs) follows the same
   weights. 4 GHz starts from the design's line of period against code
   (dco_closed.predicted_code, scaled by the corner's rfac * cfac) and the start state of this
   process and temperature; 3.0 and 5.0 GHz start from 4 GHz's own line: its period per LSB
   places their codes and its vctrl per hertz their start.
2. Supply. One deck runs the DCO and all its loads at vdd * 0.99, 1.00 and 1.01 (the corner's
   vdd is $SIGNOFF_VDD; the code lines stay at vdd, the logic's supply), each from the same
   start state; the frequency is read from p0's rising edges over an even number of whole
   periods in the target's window (SUPPLY_WINDOW_S), after the FLL has settled.

Every run of a target keeps its largest time step (TMAX_S_BY_TARGET). Prints pushing_pct, the
largest of max(|df/f| / (dV/V)) of the two sides (%/%) over the three targets, and records each
target's frequencies, slopes, codes and figure, and each run's cost, in pushing_record.txt and
pushing_runs.txt. Exits non-zero when a simulation fails, stops short, or a measure finds nothing.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_closed as dc  # noqa: E402
import dco_measure as dm  # noqa: E402

F_TARGETS_HZ = (4.0e9, 3.0e9, 5.0e9)  # 4 GHz first: its code runs place the other two
# Largest time step by target: the figure is a frequency difference of about 0.2 %, and an error
# of the step of about 100 ppm that is not the same at the three supplies moves it by several
# percent (docs/failures/pushing-time-step.md: at 4 GHz 5 ps moved the figure by 7 % against 3 ps,
# 2 ps by 0.0002 %/%). 3 ps is 83 steps a period at 4 GHz; at 5 GHz the same 83 steps a period
# are 2.4 ps. 3.0 GHz keeps 3 ps (111 a period).
TMAX_S_BY_TARGET = {3.0e9: 3e-12, 4.0e9: 3e-12, 5.0e9: 2.4e-12}
SUPPLIES = (0.99, 1.00, 1.01)
SPAN_LSB = 128               # the two codes of the interpolation lie this far either side of the
                             # predicted fine code (about 2.2 % of f each way at 4 GHz)
T_CAL_S = 10e-9              # code runs: the FLL settles to ~0.1 % in ~6 ns from the preset start
T_CAL_READ_S = 6e-9          # (cells/dco.sp); 0.1 % is 6 LSB, well inside "about 4 GHz"
# Supply runs, by target: (the reading's start, the run's stop). At 3.0 and 4.0 GHz, 8-20 ns: at tt
# the frequency over 6-8 ns was still 230 ppm below its mean over 8-38 ns; from 8 ns it wanders by
# +-60 ppm over 2 ns windows about that mean, and with a reading over 8-16 ns the figure moved by up
# to 7 % between runs whose cells differed by 0.07 fF of the prop unit (tt 0.1317-0.1343, ff
# 0.1402-0.1502 %/%); 12 ns hold 48 periods at 4 GHz. Read over 8-20 ns, every point's figure lay
# within a quarter of a tenth of its row's margin of the 8-24 ns reading; over 8-18 ns the ff -40 C
# figure did not (docs/failures/block-bench-cost.md). At 5.0 GHz the FLL at ss is slowest: at
# ss 105 C the frequency still rose by 0.9 MHz over the last 2 ns of a 20 ns run (a time constant
# of about 3 ns from the start's pull of 5 %), and the 8-20 ns reading put the figure about 0.03
# %/% high (docs/failures/pushing-5ghz-ss.md); there the runs last 32 ns, read over 20-32 ns.
SUPPLY_WINDOW_S = {3.0e9: (8e-9, 20e-9), 4.0e9: (8e-9, 20e-9), 5.0e9: (20e-9, 32e-9)}
VCTRL_START_RANGE_V = dc.VCTRL_START_RANGE_V


def fine_range(band):
    """The fine codes a target may take in a band: FINE_EDGE from either end, as a preset keeps,
    but to the end of the range in the lowest and highest band, beyond which no band lies."""
    low = 0 if band == 0 else dc.FINE_EDGE
    high = dc.FINE_MAX if band == 2 ** dc.BAND_BITS - 1 else dc.FINE_MAX - dc.FINE_EDGE
    return low, high


def calibrate(vdd, target, code, start, tmax_s):
    """(band, fine, vctrl, vs, line, record lines): the code nearest target, from a first estimate
    `code` (in LSB) and a start state {"vctrl", "vs"}; line is (code, period, period per LSB,
    vctrl, vctrl per hertz) at the interpolated code."""
    band, fine = dc.split_code(code)
    notes = [f"{target / 1e9:.1f} GHz: start state vctrl {start['vctrl']:.4f} V, vs {start['vs']:.4f} V (lp 0), "
             f"first code {code:.1f}, largest step {tmax_s * 1e12:.2g} ps"]
    for attempt in range(2):
        fa = max(fine - SPAN_LSB, 0)
        fb = min(fine + SPAN_LSB, dc.FINE_MAX)
        a, b = dc.levels(band, fa), dc.levels(band, fb)
        runs = [(dc.code_params([a]), "a"), (dc.code_params([b]), "b")]
        tag = f"{target / 1e9:.0f}g"
        waves = dc.simulate(f"pushing_code_{tag}_b{band}", f"pushing bench: {target / 1e9:.1f} GHz, codes band {band} fine {fa} and {fb}",
                            dc.params([a], vctrl=start["vctrl"], vs=start["vs"]), runs, T_CAL_S, tmax_s=tmax_s)
        points = []
        for code_run, wave in zip((fa, fb), waves):
            f, _, first, last = dm.window_frequency(dc.ring_edges(wave, vdd), T_CAL_READ_S, T_CAL_S)
            vctrl = dm.mean_over(wave["time"], wave["v(vctrl)"], first, last)
            vs = dm.mean_over(wave["time"], wave["v(vs)"], first, last)
            points.append((code_run, f, vctrl, vs))
            notes.append(f"{target / 1e9:.1f} GHz code run band {band} fine {code_run}: {f / 1e9:.6f} GHz, "
                         f"vctrl {vctrl:.4f} V, vs {vs:.4f} V")
        (ca, f_a, vc_a, vs_a), (cb, f_b, vc_b, vs_b) = points
        at, slope = dm.code_for_period(ca, 1 / f_a, cb, 1 / f_b, 1 / target)
        low, high = fine_range(band)
        if low <= at <= high:
            fine = int(round(at))
            w = (fine - ca) / (cb - ca)
            vctrl, vs = vc_a + w * (vc_b - vc_a), vs_a + w * (vs_b - vs_a)
            notes.append(f"{target / 1e9:.1f} GHz at band {band} fine {at:.1f}: fine gain "
                         f"{target ** 2 * slope / 1e6:.3f} MHz/LSB, vctrl {vctrl:.4f} V")
            line = (band * dc.BAND_STEP_LSB + fine, 1 / target, slope, vctrl, (vc_b - vc_a) / (f_b - f_a))
            return band, fine, vctrl, vs, line, notes
        total = band * dc.BAND_STEP_LSB + at
        band, fine = dc.split_code(total)
        notes.append(f"{target / 1e9:.1f} GHz: code {at:.1f} outside band {band}'s fine range: band {band} fine {fine} next")
    raise dc.BenchError(f"{target / 1e9:.1f} GHz was not found within a band's fine range in two attempts")


def supply_runs(vdd, target, band, fine, vctrl, vs, tmax_s):
    """(figure, record lines): the pushing at one code, from its three supply runs."""
    code = dc.levels(band, fine)
    read_s, stop_s = SUPPLY_WINDOW_S[target]
    runs = [({"sup": s}, f"{s:.2f}".replace(".", "p")) for s in SUPPLIES]
    waves = dc.simulate(f"pushing_supply_{target / 1e9:.0f}g",
                        f"pushing bench: {target / 1e9:.1f} GHz, band {band} fine {fine}, DCO supply vdd x {SUPPLIES}",
                        dc.params([code], vctrl=vctrl, vs=vs), runs, stop_s, tmax_s=tmax_s)
    freqs, notes = [], []
    for s, wave in zip(SUPPLIES, waves):
        f, periods, first, last = dm.window_frequency(dc.ring_edges(wave, vdd * s), read_s, stop_s)
        freqs.append(f)
        notes.append(f"{target / 1e9:.1f} GHz supply {vdd * s:.5f} V (x {s:.2f}): {f / 1e9:.7f} GHz over {periods} "
                     f"periods from {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    worst, low, high = dm.pushing_pct(SUPPLIES, freqs)
    notes.append(f"{target / 1e9:.1f} GHz slope below the nominal {low:+.4f} %/%, above {high:+.4f} %/%: {worst:.4f} %/%")
    # the reading's scatter: the same figure from each half of the window (the settled frequency
    # wanders by tens of ppm over a few ns in these runs)
    middle = 0.5 * (read_s + stop_s)
    for part, (start, end) in (("first", (read_s, middle)), ("second", (middle, stop_s))):
        half = [dm.window_frequency(dc.ring_edges(w, vdd * s), start, end)[0] for s, w in zip(SUPPLIES, waves)]
        notes.append(f"{target / 1e9:.1f} GHz from the {part} half of the window alone: {dm.pushing_pct(SUPPLIES, half)[0]:.4f} %/%")
    return worst, notes


def next_start(line, target):
    """(code, start state vctrl) for target from a calibrated target's line."""
    code0, period0, per_lsb, vctrl0, vctrl_per_hz = line
    code = code0 + (1 / target - period0) / per_lsb
    vctrl = vctrl0 + vctrl_per_hz * (target - 1 / period0)
    return code, min(max(vctrl, VCTRL_START_RANGE_V[0]), VCTRL_START_RANGE_V[1])


def worst_of(figures):
    """(target, figure): the target whose pushing is the largest, from {target: %/%}. Fails on no
    figure or one that is not a finite number at or above zero."""
    if not figures:
        raise dm.MeasureError("no pushing figure to take the worst of")
    for target, value in figures.items():
        if not (isinstance(value, float) and value >= 0 and value < float("inf")):
            raise dm.MeasureError(f"the pushing at {target / 1e9:.1f} GHz reads {value!r}")
    target = max(figures, key=lambda t: figures[t])
    return target, figures[target]


def main():
    vdd = float(dc.env("SIGNOFF_VDD"))
    rfac, cfac = float(dc.env("SIGNOFF_RFAC")), float(dc.env("SIGNOFF_CFAC"))
    folder = Path(dc.env("SIGNOFF_DIR"))
    state = dc.start_state(dc.env("SIGNOFF_PROCESS"), float(dc.env("SIGNOFF_TEMP")), dc.bias_vsw())
    vs0 = state["vs"][0]
    notes, figures, line = [], {}, None
    for target in F_TARGETS_HZ:
        if line is None:
            code, start = dc.predicted_code(target, rfac, cfac), {"vctrl": state["vctrl"], "vs": vs0}
        else:
            code, vctrl = next_start(line, target)
            start = {"vctrl": vctrl, "vs": vs0}
        tmax_s = TMAX_S_BY_TARGET[target]
        band, fine, vctrl, vs, here, more = calibrate(vdd, target, code, start, tmax_s)
        notes += more
        line = line or here
        figures[target], more = supply_runs(vdd, target, band, fine, vctrl, vs, tmax_s)
        notes += more
    worst_target, worst = worst_of(figures)
    notes.append("pushing by target: " + ", ".join(f"{t / 1e9:.1f} GHz {figures[t]:.4f}" for t in sorted(figures))
                 + f" %/%; the worst at {worst_target / 1e9:.1f} GHz")
    (folder / "pushing_record.txt").write_text(
        f"corner {dc.env('SIGNOFF_CORNER')} vdd {vdd} V temp {dc.env('SIGNOFF_TEMP')} C, lp 0, prop 1, rband {dc.RBAND}\n" + "\n".join(notes) + "\n")
    dc.write_runs(folder / "pushing_runs.txt")
    print(f"pushing_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (dc.BenchError, dm.MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(dc.failed("pushing", error, "pushing_runs.txt"))
