#!/usr/bin/env python3
"""Bench pushing: the frequency change per 1 % of supply at 4 GHz with the FLL closed, at one corner.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR; its decks are
benches/dco_closed.sp (the DCO's four leaf cells with the divider, tspc_div2 and its three div23_cell,
on p0 and clk_buf with 20 fF on n0 and p0), filled by benches/dco_closed.py with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Low-noise mode (lp = 0), prop = 1, rband = 1.

1. Codes. The design's line of period against code (dco_closed.predicted_code, scaled by the
   corner's rfac * cfac) names the band and fine code nearest 4 GHz; one deck runs the DCO at
   fine - SPAN_LSB and fine + SPAN_LSB (T_CAL_S each, frequency over the last T_CAL_READ_S),
   and the code for 4 GHz is interpolated in the period (the FLL makes the period linear in
   Csw). A code outside the band's fine range moves the band by the code's distance in band
   steps, once; the interpolated start state (vctrl, vs) follows the same weights.
2. Supply. One deck runs the DCO and all its loads at vdd * 0.99, 1.00 and 1.01 (the corner's
   vdd is $SIGNOFF_VDD; the code lines stay at vdd, the logic's supply), T_PUSH_S each from the
   same start state; the frequency is read from p0's rising edges over an even number of whole
   periods in [T_PUSH_READ_S, T_PUSH_S], after the FLL has settled.

Prints pushing_pct = max(|df/f| / (dV/V)) of the two sides (%/%), and records the three
frequencies, both slopes, the codes and each run's cost in pushing_record.txt and
pushing_runs.txt. Exits non-zero when a simulation fails, stops short, or a measure finds nothing.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_closed as dc  # noqa: E402
import dco_measure as dm  # noqa: E402

F_TARGET_HZ = 4e9
SUPPLIES = (0.99, 1.00, 1.01)
SPAN_LSB = 128               # the two codes of the interpolation lie this far either side of the
                             # predicted fine code (about 2.2 % of f each way)
T_CAL_S = 10e-9              # code runs: the FLL settles to ~0.1 % in ~6 ns from the preset start
T_CAL_READ_S = 6e-9          # (cells/dco.sp); 0.1 % is 6 LSB, well inside "about 4 GHz"
T_PUSH_S = 20e-9             # supply runs: at tt the frequency over 6-8 ns was still 230 ppm below
T_PUSH_READ_S = 8e-9         # its mean over 8-38 ns; from 8 ns it wanders by +-60 ppm over 2 ns
                             # windows about that mean, and with a reading over 8-16 ns the figure
                             # moved by up to 7 % between runs whose cells differed by 0.07 fF of
                             # the prop unit (tt 0.1317-0.1343, ff 0.1402-0.1502 %/%); 12 ns hold 48
                             # periods. Read over 8-20 ns, every point's figure lay within a quarter
                             # of a tenth of its row's margin of the 8-24 ns reading; over 8-18 ns
                             # the ff -40 C figure did not (docs/failures/block-bench-cost.md)


def calibrate(vdd, rfac, cfac):
    """(band, fine, vctrl, vs, record lines): the code nearest 4 GHz at this corner."""
    band, fine = dc.split_code(dc.predicted_code(F_TARGET_HZ, rfac, cfac))
    start = dc.start_state(dc.env("SIGNOFF_PROCESS"), float(dc.env("SIGNOFF_TEMP")), dc.bias_vsw())
    notes = [f"start state: vctrl {start['vctrl']:.4f} V, vs {start['vs'][0]:.4f} V (lp 0)"]
    for attempt in range(2):
        fa = max(fine - SPAN_LSB, 0)
        fb = min(fine + SPAN_LSB, dc.FINE_MAX)
        a, b = dc.levels(band, fa), dc.levels(band, fb)
        runs = [(dc.code_params([a]), "a"), (dc.code_params([b]), "b")]
        waves = dc.simulate(f"pushing_code_b{band}", f"pushing bench: codes band {band} fine {fa} and {fb}",
                            dc.params([a], vctrl=start["vctrl"], vs=start["vs"][0]), runs, T_CAL_S)
        points = []
        for code, wave in zip((fa, fb), waves):
            f, _, first, last = dm.window_frequency(dc.ring_edges(wave, vdd), T_CAL_READ_S, T_CAL_S)
            vctrl = dm.mean_over(wave["time"], wave["v(vctrl)"], first, last)
            vs = dm.mean_over(wave["time"], wave["v(vs)"], first, last)
            points.append((code, f, vctrl, vs))
            notes.append(f"code run band {band} fine {code}: {f / 1e9:.6f} GHz, vctrl {vctrl:.4f} V, vs {vs:.4f} V")
        (ca, f_a, vc_a, vs_a), (cb, f_b, vc_b, vs_b) = points
        code, slope = dm.code_for_period(ca, 1 / f_a, cb, 1 / f_b, 1 / F_TARGET_HZ)
        if dc.FINE_EDGE <= code <= dc.FINE_MAX - dc.FINE_EDGE:
            fine = int(round(code))
            w = (fine - ca) / (cb - ca)
            notes.append(f"4 GHz at band {band} fine {code:.1f}: fine gain {F_TARGET_HZ ** 2 * slope / 1e6:.3f} MHz/LSB")
            return band, fine, vc_a + w * (vc_b - vc_a), vs_a + w * (vs_b - vs_a), notes
        total = band * dc.BAND_STEP_LSB + code
        band, fine = dc.split_code(total)
        notes.append(f"code {code:.1f} outside the fine range: band {band} fine {fine} next")
    raise dc.BenchError("4 GHz was not found within a band's fine range in two attempts")


def main():
    vdd = float(dc.env("SIGNOFF_VDD"))
    rfac, cfac = float(dc.env("SIGNOFF_RFAC")), float(dc.env("SIGNOFF_CFAC"))
    folder = Path(dc.env("SIGNOFF_DIR"))
    band, fine, vctrl, vs, notes = calibrate(vdd, rfac, cfac)
    code = dc.levels(band, fine)
    runs = [({"sup": s}, f"{s:.2f}".replace(".", "p")) for s in SUPPLIES]
    waves = dc.simulate("pushing_supply", f"pushing bench: band {band} fine {fine}, DCO supply vdd x {SUPPLIES}",
                        dc.params([code], vctrl=vctrl, vs=vs), runs, T_PUSH_S)
    freqs = []
    for s, wave in zip(SUPPLIES, waves):
        f, periods, first, last = dm.window_frequency(dc.ring_edges(wave, vdd * s), T_PUSH_READ_S, T_PUSH_S)
        freqs.append(f)
        notes.append(f"supply {vdd * s:.5f} V (x {s:.2f}): {f / 1e9:.7f} GHz over {periods} periods "
                     f"from {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    worst, low, high = dm.pushing_pct(SUPPLIES, freqs)
    notes.append(f"slope below the nominal {low:+.4f} %/%, above {high:+.4f} %/%")
    # the reading's scatter: the same figure from each half of the window (the settled frequency
    # wanders by tens of ppm over a few ns in these runs)
    middle = 0.5 * (T_PUSH_READ_S + T_PUSH_S)
    for part, (start, end) in (("first", (T_PUSH_READ_S, middle)), ("second", (middle, T_PUSH_S))):
        half = [dm.window_frequency(dc.ring_edges(w, vdd * s), start, end)[0] for s, w in zip(SUPPLIES, waves)]
        notes.append(f"from the {part} half of the window alone: {dm.pushing_pct(SUPPLIES, half)[0]:.4f} %/%")
    (folder / "pushing_record.txt").write_text(
        f"corner {dc.env('SIGNOFF_CORNER')} vdd {vdd} V temp {dc.env('SIGNOFF_TEMP')} C, lp 0, prop 1, rband {dc.RBAND}\n" + "\n".join(notes) + "\n")
    dc.write_runs(folder / "pushing_runs.txt")
    print(f"pushing_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (dc.BenchError, dm.MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(dc.failed("pushing", error, "pushing_runs.txt"))
