#!/usr/bin/env python3
"""Bench carry: csw_bank's code capture across the fine code's major carry, with the FLL closed.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR; its decks are
benches/dco_closed.sp (the DCO's four leaf cells with the divider, tspc_div2 and its three
div23_cell, on p0 and clk_buf with 20 fF on n0 and p0), filled by benches/dco_closed.py with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Low-noise mode (lp = 0), rband = 1; the divider's ratio is
irrelevant (no phase loop).

Why. csw_bank takes fine0..9 and prop whole: the logic toggles upd with every code update, the
bank synchronises upd on cks (a phi-rate clock) and loads its eleven code gates at once with
ld = p2 & window, inside one discharge phase (cells/csw_bank.sp, "code capture"). A bit that
switches while Csw charges from vs (p1) draws a charge packet, and a word taken bit by bit can
hold for one period a word that is neither the old nor the new one (failure note "A fine bank
retimed bit by bit split a major carry over two switching periods at tt": a one-reference-cycle
dip of 41-49 MHz at ss 105 C). This bench shows at
one corner that no code step makes such a dip and that the bank never holds such a word.

Code and start. The band whose fine 511/512 lies nearest 4 GHz at this corner: the design's line
(benches/fll.py first_code, dco_closed.predicted_code shifted above 25 C) gives the code of
4 GHz, and the band is the one whose fine 511.5 lies nearest it; the start state (vctrl, vs) is
dco_closed.start_state's. The bench checks that run (a) lies within F_TOL of 4 GHz.

Runs: the same deck (the template with STEPS steps of the code sources) twice, one ngspice
process after the other, so that the step run can be placed on the reference run's edges (largest
time step dco_closed's 3 ps, 1.5 ps at ff: TMAX_BY_PROCESS_S):
  (a) the reference run: fine 511 prop 0 held, no upd toggle (every step time past the run's
      end), REF_STOP_S long: it gives phi's and cks's edge grid (both runs are the same circuit
      with the same sources until the first step, so its edges place run (b)'s first step to
      the picosecond, and the later ones through the predicted slip below), and the bench's own
      scatter over the windows of the first REF_WINDOW_STEPS steps;
  (b) the step run: the code alternates (fine 511, prop 0) <-> (fine 512, prop 1), so that all
      eleven latched bits change at each step, as a bang-bang update across the carry does; upd
      toggles with every step at the same time as the codes (as the logic launches both from one
      edge). Steps T_GAP_S apart from T_FIRST_S: first the four aperture steps, whose upd
      crossing is placed APERTURE_OFFSETS_S from a rising edge of cks (the synchroniser's first
      flip-flop samples upd there), then twenty steps at the phases k/20 of the phi cycle
      (k = 0..19) after phi's rising edge.
Placement of run (b)'s steps: the step run departs from the reference after its first step; over
each stretch at code 512/prop 1 its period is longer by SLIP_SHARE, so its edges fall later by
SLIP_SHARE times the time spent at that code (a whole gap a pair of steps; before a step back to
code A, the gap less SLIP_LAG_S, the load's latency and the FLL's response). The placement uses
the design's share (cells/csw_bank.sp: 1 + 0.825 fine LSB, 0.0175 % of the period each); its
error at a corner (the fine gain spreads by -17 to +19 %) shifts the later steps by about 0.3 to
0.6 ps a pair of steps, and at ff -40 C the clock's own wander (about +-1 MHz over 4 ns windows)
moves the step run's phase by a few ps against the reference run's within a few steps. The bench reads every
step's real upd crossing, its phase and its distance to cks's nearest rise from run (b) itself.
Beyond run (a)'s record its edges are extrapolated on a straight line fitted to its last
REF_FIT_S (the settled FLL's frequency wanders by tens of ppm over a few ns: pushing bench), so
the phases land near k/20, not on it; the record gives each step's phase and the largest gap.

Measures (definitions; every one raises on an input it can't measure, never gives a zero):
- window frequency: fout over M whole periods of p0, M the even count nearest one reference
  period (WINDOW_S, 4 ns; an even count is whole phi periods, so the Csw switching pattern
  cancels), over every start edge;
- a step's dip: its baseline (the lower of the settled frequencies before and after it: the
  window that ends at the last p0 edge before the step's upd crossing, and the one that ends at
  the last edge before the next step's, or the run's end) less the lowest window frequency among
  the windows that start at or after its upd crossing and end before that last edge (the
  after-window is a baseline, not compared with itself); the FLL's own response moves between the
  two settled frequencies and is no dip: a monotonic response reads a small negative dip, an
  overshoot of the response past the new frequency reads as a dip of its size;
  dip_mhz = the largest over the steps of run (b);
- scatter_mhz: the same measure on run (a) at the windows of the first REF_WINDOW_STEPS steps of
  run (b), with run (b)'s step times (no step there): the bench's floor;
- bad_words: the count of switching periods (each interval with csw_bank's g1, the charge
  switch's gate, above mid-swing) of run (b) from COUNT_FROM_S on whose latched word (qfine0..9,
  qprop, each read at mid-swing of the DCO's supply at every time point inside the interval and
  at its ends) is at some time neither the old nor the new code of the step that last came
  before the interval, or in which any latched bit crosses mid-swing;
- aperture_ps: the smallest |upd crossing - nearest cks rise| over the steps of run (b);
  aperture_steps: how many steps of run (b) lie within APERTURE_S of a cks rise (four aimed);
- latency_max_ns, latency_min_ns: from each step's upd crossing to the first rise of ld after it.
Every step must be taken: ld must rise after each step's upd crossing and before the next one's,
and the word must be the new code at the next step's upd crossing (or the run's end); a step the
bank does not take fails the bench (no figure).

Prints dip_mhz, scatter_mhz, bad_words, aperture_ps, aperture_steps, latency_max_ns,
latency_min_ns and f_ghz (run (a)'s frequency); writes carry_record.txt (every step: time,
phase, offset to cks, latency, baseline and dip) and carry_runs.txt (each ngspice process's cost). Exits non-zero when a
simulation fails or stops short, a vector is missing or garbled, or a measure finds nothing.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_closed as dc  # noqa: E402
import dco_measure as dm  # noqa: E402
import fll  # noqa: E402

F_TARGET_HZ = 4e9
F_TOL = 0.10                 # run (a) within 10 % of 4 GHz: the nearest band's fine 511 lies within
                             # about half a band step (6 %) of it when the design's line holds
CODE_A = (511, 0)            # (fine, prop): the old word of a carry step, 0111111111 / 0
CODE_B = (512, 1)            # the new one, 1000000000 / 1: every latched bit changes
WINDOW_S = 4e-9              # one reference period (fout / N at N = 16 and 4 GHz)
T_FIRST_S = 12e-9            # the first step; the first baseline window is the 4 ns before it, so
                             # it starts at 8 ns, after the start's settling at every corner: on the
                             # crossing clk_buf the held run (a) at ss 105 C rose by 2.2 MHz from its
                             # 16-period window at 5.9 ns to the one at 7.9 ns and by 0.14 MHz more
                             # to 9.9 ns (then about 0.06 MHz a ns), so with the first step at 10 ns
                             # its before-window held the start's tail: the first step of run (a)
                             # read a dip of -2.30 MHz and scatter_mhz -0.284 (a 42 ns run (a),
                             # scratch, schematic, 2026-12-22; -3.11 and -0.280 in the CI run of
                             # d3c5738); from 12 ns the two steps read -0.178 and -0.266 MHz there
                             # and +0.127 and +0.070 MHz at tt (the same runs read as the bench
                             # reads them)
T_GAP_S = 8e-9               # steps two reference periods apart: the bank loads 2-3 phi periods
                             # (at most about 1.5 ns) after upd, and the FLL's 1-LSB response has a
                             # time constant of 1 / (2 pi bw), 0.7-1.6 ns at 4 GHz (fll bench,
                             # 100-215 MHz), so the after-window (the 4 ns before the next step)
                             # starts about 2.5 ns after the load: each step starts from a settled
                             # frequency, and one reference period would leave no settled window
APERTURE_OFFSETS_S = (-2e-12, -1e-12, 0.0, 1e-12)   # upd's crossing against cks's rise: inside
                             # the +-5 ps aperture with 3 to 4 ps of room for the placement's error.
                             # With -3, -1, +1, +3 ps and the slip a whole gap a step (signoff sim,
                             # schematic, 2026-12-22) the four read -2.74, +0.18, +0.99, +3.37 ps
                             # at tt, -2.76, +0.42, +1.21, +5.46 at ss 105 C and -2.46, +0.92,
                             # +3.07, +7.92 at ff -40 C, where the step run's phase departs from
                             # the reference run's by the clock's own wander (see SLIP_LAG_S)
APERTURE_S = 5e-12           # the synchroniser's aperture that the four steps aim into
PHASES = 20                  # the phases k / 20 of the phi cycle, k = 0..19
STEPS = len(APERTURE_OFFSETS_S) + PHASES
REF_WINDOW_STEPS = 2         # run (a) spans the windows of run (b)'s first two steps
REF_STOP_S = T_FIRST_S + REF_WINDOW_STEPS * T_GAP_S + 1e-9   # and past the third step's
                             # cks edge, which may lie up to half a phi period after its nominal time
REF_FIT_S = 12e-9            # run (a)'s edges beyond its end: a line through its last 12 ns
STEP_STOP_S = T_FIRST_S + STEPS * T_GAP_S
COUNT_FROM_S = T_FIRST_S - WINDOW_S   # switching periods counted from the first baseline window
# the period's share added by code B against code A (design values: one fine LSB, 1.75e-4 of the
# period, and the prop unit, 0.5775 / 0.70 of an LSB), for the placement only
SLIP_SHARE = dc.FINE_SHARE * (1 + 0.5775 / 0.70)
SLIP_LAG_S = 2e-9            # code B acts from the load (about 1 ns after upd) through the FLL's
                             # response (about 1 ns): a step back to code A comes after T_GAP_S less
                             # this at code B. The step runs against the reference runs (phi's edges,
                             # signoff sim, schematic, 2026-12-22): 1.87 / 1.73 ps late at the second
                             # step at tt / ss 105 C (2.55 ps by a whole gap, 1.91 by this lag) and
                             # 2.86 / 2.63 ps after a pair (2.55 by the design's share); at ff -40 C
                             # 1.0 to 2.0 ps, up and down, from 14 to 27 ns: there the step run's
                             # wander departs from the reference run's
UPD_MID_S = dc.T_EDGE_S / 2  # upd's driver crosses mid-swing half an edge after its step time (the
                             # 1 kohm into the pin's ~0.2 fF adds about 0.2 ps, read back in run (b))
# The largest time step by process: dco_closed's 3 ps, and 1.5 ps at ff. At ff -40 C with 3 ps the
# window frequency of the held code wandered by 2 MHz (4 ns windows, +1.9 MHz at 10 ns to -0.15 at
# 20 ns and +0.7 at 22 ns) and the bench's scatter read 0.671 MHz (row at most 0.25); the same
# deck (run (a), 27 ns, scratch, schematic, 2026-12-22) read 0.265 MHz at 2 ps and -0.019 MHz at
# 1.5 ps, its window frequency within 0.46 to 0.63 MHz of one value from 5.6 to 22 ns: the wander
# was the time step's. 9561, 13778 and 18240 time points, 77, 101 and 121 one-core seconds. At tt
# and ss 105 C with 3 ps the scatter read 0.0080 and -0.1146 MHz.
TMAX_BY_PROCESS_S = {"ff": 1.5e-12}
CAPTURE = ["v(phi)", "v(upd)", "v(xcsw.cks)", "v(xcsw.ld)", "v(xcsw.g1)"]
VECTORS = ["v(p0)", "v(vctrl)", "v(vs)", *CAPTURE, *dc.LATCHED]


class CarryError(dc.BenchError):
    pass


# ---- measures ----

def crossings(t, v, level, rising=True):
    """Times where v crosses level (upward when rising), by linear interpolation; none is an
    empty array (the callers judge that)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(t)) \
            or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise CarryError("a wave's times must increase and its values be finite, one a time")
    above = v >= level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_count(edges, window_s=WINDOW_S):
    """M: the even number of p0 periods nearest window_s at the edges' mean period."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or len(e) < 3 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise CarryError("too few edges, or edges that do not increase")
    period = (e[-1] - e[0]) / (len(e) - 1)
    return max(2, 2 * int(round(window_s / period / 2)))


def step_dip(edges, t_step, t_next, m):
    """(dip, baseline, f_before, f_after, f_low, t_low) of one step: the lower of the window
    frequencies (m periods) ending at the last edge before t_step and at the last edge before
    t_next (the settled windows), less the lowest frequency of the windows that start at or after
    t_step and end before that last edge (the after-window itself is a baseline, not compared;
    hertz; t_low the lowest window's start)."""
    e = np.asarray(edges, dtype=float)
    if not t_next > t_step:
        raise CarryError("a step's end must follow its time")
    j = int(np.searchsorted(e, t_step, side="right")) - 1       # last edge at or before t_step
    k = int(np.searchsorted(e, t_next, side="right")) - 1       # last edge at or before t_next
    if j - m < 0 or k >= len(e):
        raise CarryError(f"no whole window before the step at {t_step * 1e9:.3f} ns")
    f_before = m / (e[j] - e[j - m])
    f_after = m / (e[k] - e[k - m])
    first = j + 1
    starts = np.arange(first, k - m)
    if len(starts) < 1:
        raise CarryError(f"no window between the steps at {t_step * 1e9:.3f} and {t_next * 1e9:.3f} ns")
    f = m / (e[starts + m] - e[starts])
    low = int(np.argmin(f))
    baseline = min(f_before, f_after)
    return baseline - f[low], baseline, f_before, f_after, f[low], float(e[starts[low]])


def worst_dip(edges, step_times, end, m):
    """(largest dip, its step index, every step's step_dip) over the steps at step_times (the
    last step's end is the record's end)."""
    times = [float(x) for x in step_times]
    if not times or any(b <= a for a, b in zip(times, times[1:])) or not end > times[-1]:
        raise CarryError("step times must increase and lie before the record's end")
    rows = [step_dip(edges, a, b, m) for a, b in zip(times, times[1:] + [end])]
    dips = [r[0] for r in rows]
    worst = int(np.argmax(dips))
    return dips[worst], worst, rows


def word_at(bits, vdd):
    """(fine, prop) from the latched bits' voltages [qfine0..9, qprop] read at mid-swing."""
    high = [float(v) > 0.5 * vdd for v in bits]
    return sum(1 << i for i in range(dc.FINE_BITS) if high[i]), int(high[dc.FINE_BITS])


def switching_periods(t, g1, vdd, start):
    """[(rise, fall)] of every interval with g1 above mid-swing that starts at or after start and
    ends inside the record."""
    rises, falls = crossings(t, g1, 0.5 * vdd, True), crossings(t, g1, 0.5 * vdd, False)
    out = []
    for r in rises[rises >= start]:
        later = falls[falls > r]
        if len(later):
            out.append((float(r), float(later[0])))
    if not out:
        raise CarryError("no switching period (g1 high) in the record")
    return out


def bad_words(wave, step_times, codes, vdd, start=COUNT_FROM_S):
    """(count, [(rise, fall, words seen)] of the bad periods): the switching periods from start on
    whose latched word is at some time within the period neither the old nor the new code of the
    last step before it (codes[j] the word after j steps; before the first step, only codes[0]),
    or in which a latched bit crosses mid-swing."""
    t = np.asarray(wave["time"], dtype=float)
    bits = [np.asarray(wave[name], dtype=float) for name in dc.LATCHED]
    if len(codes) != len(step_times) + 1:
        raise CarryError("one code more than steps")
    periods = switching_periods(t, wave["v(xcsw.g1)"], vdd, start)
    found = []
    for rise, fall in periods:
        inside = np.nonzero((t > rise) & (t < fall))[0]
        samples = [[np.interp(rise, t, b) for b in bits]] + [[b[i] for b in bits] for i in inside] \
            + [[np.interp(fall, t, b) for b in bits]]
        levels = np.array([[float(v) > 0.5 * vdd for v in s] for s in samples])
        words = {word_at(s, vdd) for s in samples}
        n = int(np.searchsorted(np.asarray(step_times, dtype=float), rise, side="right"))
        allowed = {codes[n]} if n == 0 else {codes[n - 1], codes[n]}
        crossed = bool(np.any(levels != levels[0]))
        if crossed or not words <= allowed:
            found.append((rise, fall, sorted(words)))
    return len(found), found


def capture_times(wave, vdd):
    """(upd crossings, cks rises, ld rises, phi rises) of a run at mid-swing."""
    t = wave["time"]
    return (np.sort(np.concatenate([crossings(t, wave["v(upd)"], 0.5 * vdd, True),
                                    crossings(t, wave["v(upd)"], 0.5 * vdd, False)])),
            crossings(t, wave["v(xcsw.cks)"], 0.5 * vdd), crossings(t, wave["v(xcsw.ld)"], 0.5 * vdd),
            crossings(t, wave["v(phi)"], 0.5 * vdd))


def capture_times_held(wave, vdd):
    """(None, cks rises, ld rises, phi rises) of the reference run, whose upd never crosses."""
    t = wave["time"]
    if np.any(np.asarray(wave["v(upd)"], dtype=float) > 0.5 * vdd):
        raise CarryError("upd rises in the reference run")
    return (None, crossings(t, wave["v(xcsw.cks)"], 0.5 * vdd), crossings(t, wave["v(xcsw.ld)"], 0.5 * vdd),
            crossings(t, wave["v(phi)"], 0.5 * vdd))


def latencies(upd, ld_rises, end):
    """Each step's time from its upd crossing to the first ld rise after it, which must come
    before the next step's upd crossing (or end)."""
    out = []
    for a, b in zip(upd, list(upd[1:]) + [end]):
        after = ld_rises[(ld_rises > a) & (ld_rises < b)]
        if not len(after):
            raise CarryError(f"ld does not rise after the step at {a * 1e9:.3f} ns: the bank took no code")
        out.append(float(after[0] - a))
    return out


def nearest_offset(times, grid):
    """time - nearest grid time for each time (seconds; negative before it)."""
    g = np.asarray(grid, dtype=float)
    if not len(g):
        raise CarryError("no grid edge to compare with")
    return [float(x - g[int(np.argmin(np.abs(g - x)))]) for x in times]


def nearest_distance(times, grid):
    """|time - nearest grid time| for each time (seconds)."""
    return [abs(x) for x in nearest_offset(times, grid)]


def phases(times, rises):
    """Each time's phase (0..1) in the period of rises (phi) that holds it."""
    r = np.asarray(rises, dtype=float)
    out = []
    for x in times:
        i = int(np.searchsorted(r, x, side="right")) - 1
        if i < 0 or i + 1 >= len(r):
            raise CarryError(f"no phi period holds {x * 1e9:.3f} ns")
        out.append(float((x - r[i]) / (r[i + 1] - r[i])))
    return out


def largest_gap(values):
    """The largest gap between phases (0..1) around the cycle."""
    v = np.sort(np.asarray(values, dtype=float) % 1.0)
    if not len(v):
        raise CarryError("no phase")
    return float(np.max(np.diff(np.concatenate([v, [v[0] + 1.0]]))))


# ---- placement ----

def predictor(rises, stop_s, fit_s=REF_FIT_S):
    """f(t): run (a)'s edge time of `rises` (phi's or cks's) nearest t, from its record where it
    reaches, and beyond it on a straight line through its last fit_s."""
    r = np.asarray(rises, dtype=float)
    tail = r[r >= stop_s - fit_s]
    if len(tail) < 8:
        raise CarryError("too few edges in run (a) to place the steps")
    n = np.arange(len(tail))
    slope, icpt = np.polyfit(n, tail, 1)

    def at(t):
        if t <= r[-1] - slope:
            return float(r[int(np.argmin(np.abs(r - t)))])
        k = round((t - icpt) / slope)
        return float(icpt + k * slope)

    return at, float(slope)


def slip_before(j, gap=T_GAP_S, share=SLIP_SHARE, lag=SLIP_LAG_S):
    """The predicted delay of run (b)'s edges at its step j (0-based) against run (a): share times
    the time spent at code B before it (a whole gap a pair of steps, then gap - lag before a step
    back to code A)."""
    pairs, back = divmod(j, 2)
    return share * (gap * pairs + (gap - lag) * back)


def step_targets(phi_at, cks_at, period):
    """Run (b)'s upd crossings: the aperture steps on cks's rises, then the phase steps on phi's,
    each near T_FIRST_S + j T_GAP_S, later by the predicted slip."""
    out = []
    for j in range(STEPS):
        nominal = T_FIRST_S + j * T_GAP_S
        slip = slip_before(j)
        if j < len(APERTURE_OFFSETS_S):
            out.append(cks_at(nominal - slip) + slip + APERTURE_OFFSETS_S[j])
        else:
            k = j - len(APERTURE_OFFSETS_S)
            out.append(phi_at(nominal - slip) + slip + k / PHASES * period)
    return out


def codes_of(band, steps):
    """The level sets: code A then alternately B and A, steps + 1 of them."""
    words = [CODE_A if j % 2 == 0 else CODE_B for j in range(steps + 1)]
    return words, [dc.levels(band, fine, prop=prop, lp=0) for fine, prop in words]


def band_for(code):
    """The band whose fine 511.5 lies nearest the code (LSB) of 4 GHz."""
    return int(min(range(2 ** dc.BAND_BITS), key=lambda b: abs(b * dc.BAND_STEP_LSB + 511.5 - code)))


def main():
    vdd = float(dc.env("SIGNOFF_VDD"))
    rfac, cfac = float(dc.env("SIGNOFF_RFAC")), float(dc.env("SIGNOFF_CFAC"))
    process, temp = dc.env("SIGNOFF_PROCESS"), float(dc.env("SIGNOFF_TEMP"))
    folder = Path(dc.env("SIGNOFF_DIR"))
    code4 = fll.first_code(F_TARGET_HZ, rfac, cfac, process, temp)
    band = band_for(code4)
    start = dc.start_state(process, temp, dc.bias_vsw())
    words, levels = codes_of(band, STEPS)
    base = dc.params([levels[0]], vctrl=start["vctrl"], vs=start["vs"][0], steps=STEPS)
    notes = [f"corner {dc.env('SIGNOFF_CORNER')}, vdd {vdd} V, temp {temp:g} C: 4 GHz at code {code4:.1f} by the "
             f"design's line; band {band}, fine {CODE_A[0]} prop {CODE_A[1]} <-> fine {CODE_B[0]} prop {CODE_B[1]}, "
             f"lp 0, rband {dc.RBAND}; start vctrl {start['vctrl']:.4f} V, vs {start['vs'][0]:.4f} V"]
    tmax = TMAX_BY_PROCESS_S.get(process, dc.TMAX_S)
    notes.append(f"largest time step {tmax * 1e12:g} ps")
    (ref,) = dc.simulate("carry_ref", f"carry bench, run (a): band {band} fine {CODE_A[0]} prop {CODE_A[1]} held",
                         base, [({}, "a")], REF_STOP_S, VECTORS, tmax)
    _, cks_a, _, phi_a = capture_times_held(ref, vdd)
    p0_a = dc.ring_edges(ref, vdd)
    f_a, periods, first, last = dm.window_frequency(p0_a, T_FIRST_S - WINDOW_S, REF_STOP_S)
    notes.append(f"run (a): {f_a / 1e9:.6f} GHz over {periods} periods from {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    if abs(f_a / F_TARGET_HZ - 1) > F_TOL:
        raise CarryError(f"run (a) runs at {f_a / 1e9:.4f} GHz, beyond {F_TOL:.0%} of 4 GHz")
    phi_at, period = predictor(phi_a, REF_STOP_S)
    cks_at, _ = predictor(cks_a, REF_STOP_S)
    targets = step_targets(phi_at, cks_at, period)
    times = [x - UPD_MID_S for x in targets]
    stepped = dc.params(levels, times, vctrl=start["vctrl"], vs=start["vs"][0], steps=STEPS)
    (run,) = dc.simulate("carry_step", f"carry bench, run (b): band {band}, {STEPS} steps fine {CODE_A[0]}/{CODE_A[1]} "
                         f"<-> {CODE_B[0]}/{CODE_B[1]} from {T_FIRST_S * 1e9:.0f} ns, {T_GAP_S * 1e9:.0f} ns apart",
                         stepped, [({}, "b")], STEP_STOP_S, VECTORS, tmax)
    upd, cks_b, ld_b, phi_b = capture_times(run, vdd)
    if len(upd) != STEPS or np.any(np.abs(upd - np.asarray(targets)) > 2e-12):
        raise CarryError(f"run (b)'s upd crosses mid-swing {len(upd)} times, not at the {STEPS} step times")
    lat = latencies(list(upd), ld_b, STEP_STOP_S)
    for j, (a, b) in enumerate(zip(upd, list(upd[1:]) + [STEP_STOP_S])):
        held_word = word_at([np.interp(b, run["time"], run[name]) for name in dc.LATCHED], vdd)
        if held_word != words[j + 1]:
            raise CarryError(f"step {j + 1} at {a * 1e9:.3f} ns: the bank holds {held_word} at "
                             f"{b * 1e9:.3f} ns, not {words[j + 1]}: it did not take the step")
    offset = nearest_offset(upd, cks_b)
    aperture = [abs(x) for x in offset]
    phase = phases(upd, phi_b)
    p0_b = dc.ring_edges(run, vdd)
    m = window_count(p0_a[p0_a >= T_FIRST_S - WINDOW_S])
    dip, worst, rows = worst_dip(p0_b, upd, STEP_STOP_S, m)
    ref_end = REF_STOP_S - 0.1e-9
    compared = [x for x in upd[:REF_WINDOW_STEPS + 1]]
    if len(compared) < REF_WINDOW_STEPS + 1 or compared[REF_WINDOW_STEPS] > ref_end:
        raise CarryError("run (a) does not span the windows of the compared steps")
    scatter, s_worst, s_rows = worst_dip(p0_a, compared[:REF_WINDOW_STEPS], compared[REF_WINDOW_STEPS], m)
    count, bad = bad_words(run, list(upd), words, vdd)
    gap = largest_gap(phase[len(APERTURE_OFFSETS_S):])
    notes.append(f"windows of {m} p0 periods ({m / f_a * 1e9:.3f} ns at run (a)'s frequency)")
    notes.append("step time_ns phase cks_ps(upd less the nearest cks rise) latency_ns word_before word_after f_before_mhz f_after_mhz baseline_mhz "
                 "f_low_mhz dip_mhz")
    for j, (x, ph, ap, la, r) in enumerate(zip(upd, phase, offset, lat, rows)):
        notes.append(f"{j + 1} {x * 1e9:.4f} {ph:.3f} {ap * 1e12:+.2f} {la * 1e9:.4f} {words[j][0]}/{words[j][1]} "
                     f"{words[j + 1][0]}/{words[j + 1][1]} {r[2] / 1e6:.3f} {r[3] / 1e6:.3f} {r[1] / 1e6:.3f} "
                     f"{r[4] / 1e6:.3f} {r[0] / 1e6:.4f}")
    notes.append(f"largest gap between the twenty phase steps' phases: {gap:.3f} of a phi period")
    notes.append("run (a) at run (b)'s step times (scatter): " + "; ".join(
        f"step {j + 1} baseline {r[1] / 1e6:.3f} MHz, low {r[4] / 1e6:.3f}, dip {r[0] / 1e6:.4f}" for j, r in enumerate(s_rows)))
    notes.append(f"bad switching periods {count}" + "".join(
        f"; {a * 1e9:.4f}-{b * 1e9:.4f} ns words {w}" for a, b, w in bad[:10]))
    (folder / "carry_record.txt").write_text("\n".join(notes) + "\n")
    dc.write_runs(folder / "carry_runs.txt")
    print(f"dip_mhz = {dip / 1e6:.4f}")
    print(f"scatter_mhz = {scatter / 1e6:.4f}")
    print(f"bad_words = {count}")
    print(f"aperture_ps = {min(aperture) * 1e12:.3f}")
    print(f"aperture_steps = {sum(1 for x in aperture if x <= APERTURE_S)}")
    print(f"latency_max_ns = {max(lat) * 1e9:.4f}")
    print(f"latency_min_ns = {min(lat) * 1e9:.4f}")
    print(f"f_ghz = {f_a / 1e9:.5f}")


def run():
    """The bench: 0 when every figure was printed; on any failure no figure, the error on stderr,
    the record of the runs made so far, and 1."""
    try:
        main()
    except (dc.BenchError, dm.MeasureError, OSError, ValueError, KeyError, IndexError) as error:
        return dc.failed("carry", error, "carry_runs.txt")
    return 0


if __name__ == "__main__":
    sys.exit(run())
