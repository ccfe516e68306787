#!/usr/bin/env python3
"""Bench ripple: the closed oscsampclk loop on transistors, locked, with 50 MHz supply ripple, at
one corner.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR. It takes its decks and runs
from benches/loop.py (the same analog top with the logic co-simulated, the same preset start and
the same ngspice runs); what differs is the supply, the logic's gains and the start's phase.

1. Preset (benches/loop.py calibrate): the analog top with its codes held, on the clean supply, at
   two fine codes of a band: the band, fine code, control voltage and switched-capacitor node for
   4 GHz at N = 16; then one more such run at that code, from that state, whose frequency moves
   the code to the one for 4 GHz (refine_preset: the first run starts from a rough state and may
   not have settled where it is read).
2. Preset phase: the loop deck with the rippled supply, its logic holding the preset codes, 22 ns
   (loop.T_PHASE_S): the times of the feedback edges that this start gives (the loop run repeats
   it until the loop closes).
3. Ripple run: the same deck with the logic closing the loop after the reference edge
   loop.LOGIC["hold"]. The reference is placed so that the edge the logic first acts on comes
   START_LEAD_PS after its feedback edge of step 2, by one stretched period before it (the edges
   before keep step 2's times, and step 2's reference stops there: benches/loop.py
   reference_source, so the two runs are the same deck up to that edge and the divider's start-up
   repeats): a phase error of a few ps (the feedback
   leading, which keeps the detector's pairing right whatever edges the divider's start-up left;
   docs/failures/pfd-pairing-after-startup.md), not a step to pull in. The logic starts at its
   tracking gains: gear 0's gains equal the tracking gear's (kp0 = kp1, ki0 = ki1 of
   loop.LOGIC), so the halving gears and the boost gear all run at the tracking gains and the run
   is a locked loop from a locked preset. The analog top's supply (its one source, Vdd, which
   every analog block takes) carries RIPPLE_V amplitude at RIPPLE_HZ about the corner's vdd, from
   time zero; the reference source and the logic's code drivers (XSPICE bridges, levels written as
   numbers) stay at the clean vdd.
   Run length: the first acting edge, one ripple period (20 ns) for the FLL and the loop to settle
   in the ripple, then two ripple periods (40 ns) measured.

Other ripple frequencies and the low-power mode (`make ripple-sweep` alone; never CI, and nothing in
the configuration sets them): OSC_RIPPLE_HZ sets the ripple's frequency (10 to 250 MHz) and
OSC_RIPPLE_LP the bias mode (0 or 1) for every run of the bench. The windows (windows()): 20 ns to
settle, then two ripple periods measured, or the fewest whole periods that span 40 ns where two
are shorter: at 10 MHz 20 and 200 ns, at 200 MHz 20 and 40 ns (8 periods). In the low-power mode
the preset runs are that mode's own (benches/loop.py calibrate: lp 1 driven, 24 ns each, read from
12 ns for its slower FLL, over whole groups of four periods for p0's pattern of four), and the
logic drives lp 1 from the start, with the same tracking gains:
the design has one set of gains for both modes (model/loop.py DESIGN_GAINS, which the loop model's
low-power rows run with). Unset, the decks are the row's to the byte.

Measured (benches/tie.py) over the two ripple periods: the time interval error of each rising edge
of the ADC clock (v(clk_adc) at vdd/2) against the grid of T_ref / 16 locked to the reference
edges, its offset fitted as the mean. dj_pp_ps is its peak-to-peak: every deterministic content of
the run (the ripple's and the bang-bang loop's limit cycle; the transistors are noiseless, so
there is no random jitter in it and this is not one). tone_pp_ps is twice the amplitude of the
least-squares sinusoid at RIPPLE_HZ fitted with an offset and a linear trend (the ripple's part).

Also checked (a bench that can't check fails): the supply node carries the ripple asked for (its
fitted amplitude at RIPPLE_HZ and its mean), the first acting edge's phase error lies within
START_MAX_PS, and the fine code stays within a few LSB of the preset (at the tracking gains the
integral moves 4/256 LSB a cycle; gear 0's kp 14 would move it by 14). Recorded, not judged (a
loop that loses lock is a measured outcome): the phase error at the detector over the measured
window, against the loop bench's 25 ps lock window.

Prints dj_pp_ps (the specification's ripple row) and tone_pp_ps. Writes ripple_edges.csv
(time_ns, tie_ps), ripple_preset.txt and ripple_runs.txt in $SIGNOFF_DIR. Exits non-zero when a
simulation fails, stops short, or a measure finds nothing.

Runs: three preset runs of 14 ns (3 ps largest step), the preset-phase run and the ripple run of 79
to 81 ns (5 ps), one thread each, one after the other. With CL all on vss (before the split of
docs/failures/ripple-dj-supply-pushing.md) dj_pp_ps read 60.9, 63.4 and 55.8 at tt, ss and ff;
with the split, 8.123, 15.04 and 11.41 (the CI run of 3cab047).
"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import phase  # noqa: E402
import tie  # noqa: E402

from loop import BenchError, env  # noqa: E402

RIPPLE_V = 5e-3            # ripple amplitude on vdd (the row: 5 mV amplitude)
RIPPLE_HZ_ROW = 50e6       # ripple frequency (the row)
# `make ripple-sweep` alone (never CI, nothing in the configuration) moves the ripple's frequency
# and the bias mode: OSC_RIPPLE_HZ (within RIPPLE_HZ_RANGE) and OSC_RIPPLE_LP (0 low noise, 1 low
# power). Unset, the bench is the row's: 50 MHz, lp 0, the same decks to the byte.
RIPPLE_HZ_ENV, RIPPLE_LP_ENV = "OSC_RIPPLE_HZ", "OSC_RIPPLE_LP"
RIPPLE_HZ_RANGE = (10e6, 250e6)   # at 10 MHz the ripple run is 238 ns (windows()), below it longer;
                                  # 250 MHz is the reference's own frequency
SETTLE_S_ROW = 20e-9       # the windows (windows()): 20 ns to settle, the row's,
MEASURE_MIN_S = 40e-9      # then two ripple periods measured, in whole periods over 40 ns at least


class SettingError(Exception):
    """An override of the ripple's frequency or the bias mode that is not one."""


def ripple_setting(environ):
    """(ripple frequency in Hz, bias mode lp) from OSC_RIPPLE_HZ and OSC_RIPPLE_LP in environ (a
    mapping); unset, the row's 50 MHz and lp 0. A value that is not a number in RIPPLE_HZ_RANGE, or
    a mode other than 0 or 1, raises SettingError."""
    hz, lp = RIPPLE_HZ_ROW, 0
    text = environ.get(RIPPLE_HZ_ENV)
    if text is not None:
        try:
            hz = float(text)
        except ValueError:
            raise SettingError(f"{RIPPLE_HZ_ENV}={text!r}: not a frequency in Hz")
        if not RIPPLE_HZ_RANGE[0] <= hz <= RIPPLE_HZ_RANGE[1]:     # (a NaN fails here too)
            raise SettingError(f"{RIPPLE_HZ_ENV}={text!r}: outside {RIPPLE_HZ_RANGE[0] / 1e6:g} to "
                               f"{RIPPLE_HZ_RANGE[1] / 1e6:g} MHz")
    text = environ.get(RIPPLE_LP_ENV)
    if text is not None:
        if text.strip() not in ("0", "1"):
            raise SettingError(f"{RIPPLE_LP_ENV}={text!r}: the bias mode is 0 (low noise) or 1 (low power)")
        lp = int(text)
    return hz, lp


def windows(hz):
    """(settling, measured) window lengths in s from the first acting edge, for ripple at hz. At the
    row's 50 MHz they are the row's, one period and two: 20 and 40 ns. Elsewhere:
    - settling: 20 ns (SETTLE_S_ROW) at every frequency. The run starts locked (a phase error of a
      few ps at its tracking gains) with the ripple on from time zero, 17 ns before the loop
      closes; 20 ns is over 5 time constants of the FLL at its slowest corner (45 MHz). A period
      at 10 MHz (100 ns) would add 80 ns to a run that already holds 200 ns measured;
    - measured: two ripple periods, or the fewest whole periods that span MEASURE_MIN_S where two
      are shorter (200 MHz: eight, 40 ns): whole periods for the tone's fit, two so that the
      edges span one whole period at least (tie.tone_pp) and the two periods' peak-to-peak can be
      compared, and 40 ns at least, since two 5 ns periods would hold 2 or 3 of the detector's
      decisions, not the loop's own limit cycle (up to 17 reference cycles).
    At 10 MHz 20 and 200 ns, a run of 238 ns; with a period to settle it would be 318 ns, about
    4.1 times the row's run, and overrun the bench's time-out (the configuration's minutes) on a
    machine 1.6 times slower than the slowest run it was set from."""
    settle = SETTLE_S_ROW
    measure = max(2, math.ceil(MEASURE_MIN_S * hz - 1e-6)) / hz
    return settle, measure


try:
    RIPPLE_HZ, LP = ripple_setting(os.environ)
except SettingError as error:
    raise SystemExit(str(error))
SUPPLY_RIPPLE = f"Vdd vdd 0 sin({{vdd}} {RIPPLE_V:g} {RIPPLE_HZ:g} 0 0 0)"
RIPPLE_TOL = 0.05          # the supply's fitted ripple amplitude must lie within 5 % of RIPPLE_V
START_LEAD_PS = 3.0        # the first acting reference edge comes this long after its feedback edge:
                           # the feedback leads by a little more than the detector's 1-2 ps of
                           # hysteresis (docs/failures/bbpfd-small-error-dead-zone.md)
START_MAX_PS = 10.0        # the measured phase error at that edge must lie within +-this
REF_LAG_MAX_S = 50e-12     # the reference's edge at the detector after its source's pulse starts, at most
SETTLE_S, MEASURE_S = windows(RIPPLE_HZ)   # from the first acting edge: at the row's 50 MHz one
                           # ripple period (20 ns) to settle in the ripple, then two (40 ns) measured
TAIL_S = 0.5e-9            # the run goes on past the measured window by two output periods, so that
                           # the output edges reach the window's end
FINE_DRIFT_MAX = 3         # fine code's largest distance from the preset in the run (LSB)
# The logic at its tracking gains from the start: gear 0 (and every acquisition gear after it, and
# the boost gear) with the tracking gear's kp and ki; the other settings are the loop bench's.
LOGIC = loop.LOGIC | {"kp0": loop.LOGIC["kp1"], "ki0": loop.LOGIC["ki1"]}


def check_supply(t, v, vdd, start, end):
    """The supply node over [start, end] must hold the ripple asked for: its mean at vdd, its
    fitted sinusoid at RIPPLE_HZ of RIPPLE_V amplitude (within RIPPLE_TOL). Returns the fitted
    amplitude (V)."""
    t, v = phase.checked(t, v)
    inside = (t >= start) & (t <= end)
    amplitude = tie.tone_pp(t[inside], v[inside], RIPPLE_HZ) / 2
    mean = float(np.mean(v[inside]))
    if abs(amplitude / RIPPLE_V - 1) > RIPPLE_TOL or abs(mean - vdd) > RIPPLE_TOL * RIPPLE_V:
        raise BenchError(f"the supply carries {amplitude * 1e3:.3f} mV at {RIPPLE_HZ / 1e6:g} MHz about "
                         f"{mean:.4f} V, not {RIPPLE_V * 1e3:g} mV about {vdd:.4f} V")
    return amplitude


def fine_codes(t, waves, times, vdd):
    """The fine code read CODE_READ_S after each compared reference edge (benches/loop.py)."""
    return sum((np.interp(times + loop.CODE_READ_S, t, waves[f"v(fine{i}_drv)"]) > vdd / 2).astype(int) << i
               for i in range(loop.FINE_BITS))


def write_runs():
    """ripple_runs.txt: every ngspice run's time points, wall and CPU seconds (one thread each), also when
    the bench fails part way."""
    loop.write_runs(Path(env("SIGNOFF_DIR")) / "ripple_runs.txt")


REFINE_MAX_LSB = 16        # a check run's code may move the preset by at most this much: more is a
                           # preset that calibrate did not find, not a residual to correct


def refine_preset(band, fine, vctrl, vs, slope, lp=0, run=None):
    """The preset's fine code checked by one more preset run at it, started from its own
    interpolated state: (fine, vctrl, vs, moved LSB). calibrate's first run starts from a rough
    state, and where its FLL has not settled by the run's read window the interpolation between
    fine 256 and 768 is off by LSBs (ss -40 C on the crossing clk_buf: fine 453, where a run at 453
    read 3.99784 GHz and the code for 4 GHz is 450.6; the loop then starts 2.2 MHz fast of lock and
    its phase walks 23 ps over the measured window at the tracking gains:
    docs/failures/ripple-preset-rough-start.md). The code for the target in the check run's state
    is fine + (1/F_TARGET - 1/f) / slope (slope: calibrate's period a fine LSB), rounded with
    calibrate's half prop unit; vctrl and vs are the check run's (a few LSB move vctrl by tens of
    uV). run stands in for loop.calibrate_run in the tests."""
    run = run or loop.calibrate_run
    tag = "_lp1" if lp else ""
    check = run(band, fine, f"preset{tag}_b{band}_f{fine}_check", (vctrl, vs), lp=lp)
    f = check["f"]
    if not (math.isfinite(f) and f > 0 and math.isfinite(slope) and slope > 0):
        raise BenchError(f"the preset's check run read {f!r} Hz with a period slope of {slope!r} s/LSB")
    code = fine + (1 / loop.F_TARGET_HZ - 1 / f) / slope
    new = int(round(code + loop.PROP_LSB / 2))
    if abs(new - fine) > REFINE_MAX_LSB:
        raise BenchError(f"the check run at fine {fine} read {f / 1e9:.6f} GHz: the code for "
                         f"{loop.F_TARGET_HZ / 1e9:g} GHz lies {new - fine} LSB away, over {REFINE_MAX_LSB}")
    if not loop.FINE_EDGE <= new <= loop.FINE_MAX - loop.FINE_EDGE:
        raise BenchError(f"the checked preset fine {new} lies outside {loop.FINE_EDGE}..{loop.FINE_MAX - loop.FINE_EDGE}")
    return new, check["vctrl"], check["vs"], new - fine


def main():
    vdd = float(env("SIGNOFF_VDD"))
    folder = Path(env("SIGNOFF_DIR"))
    band, fine_cal, vctrl, vs, slope = loop.calibrate(LP)
    fine, vctrl, vs, moved = refine_preset(band, fine_cal, vctrl, vs, slope, LP)
    act = loop.first_act_edge(LOGIC["hold"])
    probes = ["v(vdd)"]
    mode = ", low-power mode (lp 1)" if LP else ""
    held = loop.loop_deck(band, fine, loop.start_state(vctrl, vs), act, None, 255, loop.T_PHASE_S,
                          f"oscsampclk preset phase with supply ripple, band {band} fine {fine}{mode}",
                          logic=LOGIC, supply=SUPPLY_RIPPLE, more_probes=probes, lp=LP)
    held_start = loop.run_ngspice(held, "ripple_preset_phase", loop.T_PHASE_S)
    loop.check_running(held_start, vdd, loop.FB_SETTLED_S, "the preset-phase run")
    fb_preset = phase.edges(held_start["time"], held_start["v(fb)"], vdd / 2)
    # The reference's edge at the detector comes REF_LAG after its source's pulse starts (half its
    # 30 ps rise and the 200 ohm into the input's load: 15 ps at tt); read from this run's own
    # reference edges, so that the edge `act` lands START_LEAD_PS after its feedback edge and not
    # that lag later (the loop bench's 130 ps step reads 143 to 145 ps for it).
    ref = phase.edges(held_start["time"], held_start["v(ref)"], vdd / 2)
    sources = np.asarray(loop.reference_edges(act, None, loop.T_PHASE_S))
    if len(ref) != len(sources):
        raise BenchError(f"the preset-phase run holds {len(ref)} reference edges, its source {len(sources)}")
    lag = float(np.mean(ref - sources))
    if not 0 <= lag < REF_LAG_MAX_S:
        raise BenchError(f"the reference's edges come {lag * 1e12:.1f} ps after its source's pulses start")
    # as in the loop bench: the edges before `act` keep the preset-phase run's times and the period
    # that ends at `act` is stretched to place it from the first feedback edge after the FLL has
    # settled from the preset start for which the stretch is 0 or more (loop.place_reference)
    stretch, fb_edge = loop.place_reference(fb_preset, act, START_LEAD_PS * 1e-12, lag)
    t_act = loop.REF_START_S + act * loop.T_REF_S + stretch + lag
    stop = t_act + SETTLE_S + MEASURE_S + TAIL_S
    deck = loop.loop_deck(band, fine, loop.start_state(vctrl, vs), act, stretch, LOGIC["hold"], stop,
                          f"oscsampclk locked loop, N = {loop.N_DIV}, {RIPPLE_V * 1e3:g} mV of "
                          f"{RIPPLE_HZ / 1e6:g} MHz supply ripple{mode}",
                          logic=LOGIC, supply=SUPPLY_RIPPLE, more_probes=probes, lp=LP)
    waves = loop.run_ngspice(deck, "ripple", stop)

    t = waves["time"]
    ref_edges = phase.edges(t, waves["v(ref)"], vdd / 2)
    fb_edges = phase.edges(t, waves["v(fb)"], vdd / 2)
    if len(ref_edges) <= act:
        raise BenchError("the ripple run holds fewer reference edges than the logic needs to act")
    # (compared up to the start of the source's edge `act`, where the two decks part: its feedback
    # edge comes START_LEAD_PS after the edge reaches the detector, so after that)
    repeat_ps = loop.check_repeated_start(fb_preset, fb_edges, loop.reference_edges(act, stretch, stop)[act]) * 1e12
    start = ref_edges[act] + SETTLE_S
    end = start + MEASURE_S
    amplitude = check_supply(t, waves["v(vdd)"], vdd, start, end)
    clk_edges = phase.edges(t, waves["v(clk_adc)"], vdd / 2)
    times, errors_tie, offset = tie.tie(clk_edges, ref_edges, loop.N_DIV, start, end)
    dj_pp = tie.peak_to_peak(errors_tie)
    tone = tie.tone_pp(times, errors_tie, RIPPLE_HZ)

    # the start and the gains, checked; the lock, recorded
    t_first = ref_edges[act]
    first = float(fb_edges[np.argmin(np.abs(fb_edges - t_first))] - t_first)
    if abs(first) > START_MAX_PS * 1e-12:
        raise BenchError(f"the phase error at the first acting edge is {first * 1e12:.2f} ps, not within "
                         f"+-{START_MAX_PS:g} ps: the run does not start locked")
    read = ref_edges[(ref_edges >= t_first) & (ref_edges + loop.CODE_READ_S <= t[-1])]
    codes = fine_codes(t, waves, read, vdd)
    drift = int(np.max(np.abs(codes - fine)))
    if drift > FINE_DRIFT_MAX:
        raise BenchError(f"the fine code moved {drift} LSB from the preset {fine}: the logic did not run at its "
                         f"tracking gains")
    try:
        # (the reference edges from `act` on: the period before it is the stretched one)
        at, errors = phase.phase_errors(ref_edges[act:], fb_edges, end=t[-1], skip_before=t_first)
    except phase.MeasureError as error:
        # a cycle slip or a lost feedback edge is a measured outcome (the loop lost lock); the
        # output's edges, and so the TIE above, are still there
        inside, lock_record = False, f"the feedback does not pair with the reference (a lost lock): {error}"
    else:
        window = (at >= start - phase.WINDOW_SLACK_S) & (at <= end + phase.WINDOW_SLACK_S)
        lo, hi = float(np.min(errors[window])), float(np.max(errors[window]))
        inside = max(-lo, hi) <= loop.WINDOW_PS * 1e-12
        lock_record = (f"no cycle slip; phase error at the detector in the window {lo * 1e12:.3f} to "
                       f"{hi * 1e12:.3f} ps ({'within' if inside else 'outside'} the loop bench's "
                       f"{loop.WINDOW_PS:g} ps lock window)")
    if not inside:
        print(f"ripple bench: {lock_record}", file=sys.stderr)
    cal_fail = bool(np.any(waves["v(cal_fail)"] > vdd / 2))
    if cal_fail:
        print("ripple bench: the logic flagged a calibration failure in the ripple run", file=sys.stderr)

    with open(folder / "ripple_edges.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["time_ns", "tie_ps"])
        for a, b in zip(times * 1e9, errors_tie * 1e12):
            out.writerow([f"{a:.5f}", f"{b:.4f}"])
    (folder / "ripple_preset.txt").write_text(
        f"corner {env('SIGNOFF_CORNER')}: band {band} fine {fine} rband {loop.RBAND} vctrl {vctrl:.4f} V vs {vs:.4f} V "
        f"kdco {loop.F_TARGET_HZ ** 2 * slope / 1e6:.3f} MHz/LSB\n"
        f"preset: calibrate's fine {fine_cal}, moved {moved:+d} LSB by the check run at it\n"
        f"ripple {RIPPLE_V * 1e3:g} mV at {RIPPLE_HZ / 1e6:g} MHz, lp {LP}; settling {SETTLE_S * 1e9:g} ns and measured "
        f"{MEASURE_S * 1e9:g} ns from the first acting edge; run {stop * 1e9:.4f} ns\n"
        f"reference from {loop.REF_START_S * 1e9:.1f} ns (its edges {lag * 1e12:.2f} ps later at the detector), its period "
        f"before the first acting edge {act} stretched by {stretch * 1e12:.3f} ps (placed from the feedback edge at "
        f"{fb_edge * 1e9:.4f} ns), first acting edge at {ref_edges[act] * 1e9:.4f} ns; feedback edges before its source's start within "
        f"{repeat_ps:.4f} ps of the preset-phase run's; "
        f"phase error there {first * 1e12:.3f} ps\n"
        f"gains kp0 {LOGIC['kp0']} kp1 {LOGIC['kp1']} ki0 {LOGIC['ki0']} ki1 {LOGIC['ki1']} (1/256 LSB); fine code "
        f"{int(codes.min())} to {int(codes.max())} over the run\n"
        f"supply: {amplitude * 1e3:.3f} mV fitted at {RIPPLE_HZ / 1e6:g} MHz about vdd {vdd:.4f} V\n"
        f"measured window {start * 1e9:.4f} to {end * 1e9:.4f} ns, {len(times)} rising edges of clk_adc; grid offset "
        f"{offset * 1e12:.3f} ps after the reference\n"
        f"{lock_record}; cal_fail {'flagged' if cal_fail else 'low'}\n"
        f"dj_pp {dj_pp * 1e12:.3f} ps, tone_pp {tone * 1e12:.3f} ps\n")

    print(f"dj_pp_ps = {dj_pp * 1e12:.3f}")
    print(f"tone_pp_ps = {tone * 1e12:.3f}")


if __name__ == "__main__":
    try:
        try:
            main()
        finally:
            if loop.RUNS:
                write_runs()
    except (BenchError, phase.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
