#!/usr/bin/env python3
"""Bench fll: the closed-loop bandwidth of the FLL at 3.0, 4.0 and 5.0 GHz in both bias modes.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR; its decks are
benches/dco_closed.sp (the DCO's four leaf cells with the divider, tspc_div2 and its three div23_cell,
on p0 and clk_buf with 20 fF on n0 and p0), filled by benches/dco_closed.py with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. prop = 1, rband = 1, the supply at the corner's vdd.

Each operating point is one deck of two runs, the low-noise mode (lp = 0) and the low-power mode
(lp = 1), at the same code; each run starts from the point's start state, lets the FLL settle
for T_STEP_S (by mode), then adds STEP_LSB to the fine code (fine bit 6 switches on: more Csw,
the frequency falls by about 1 %) through the logic's 1 kohm driver with a 20 ps edge, and runs
on for T_AFTER_S. The frequency is read from
p0's rising edges as the mean over every run of BLOCK_CYCLES whole periods (one block a cycle;
4 cycles cancel the fout/2 ripple of the low-noise mode and the fout/4 pattern of the low-power
mode), and benches/fll_fit.py fits the loop's step response to those block means (first order, or second order where the response overshoots or lags as a
second pole makes it) for the -3 dB bandwidth. A response that the fit finds unsettled (drifting
before the step, or not settled by the end) is run once more, that mode alone, with a longer
settling and record; a mode found drifting before its step settles that much longer from the
start at the points after it (in place of a run and its rerun there). The responses that the
bench's own runs found unsettled at a point (RERUN_AT_ONCE: ss 105 and -40 C on ring5) run at once
as their rerun would.

Off the corner's own temperature (the locked limits' corner: tt 25, ss 105, ff -40 C) the 4 GHz
point's low-power run stops at its step (TO_STEP_4GHZ): its bandwidth is read only from the
corner's own folder (model/make_params.py), and the later points take only what lies before
the step (vs, the block currents).

Codes: 4 GHz first, at the design's code for this corner (dco_closed.predicted_code) shifted
above 25 C by process (first_code, CODE_SHIFT_105_LSB: the design's line ignores temperature);
its low-noise run gives the period there and the period per LSB (the step), and the codes of 3.0
and 5.0 GHz follow on the FLL's straight line of period against Csw (code in LSBs across the
bands, the band step a design value). A point whose frequency lies more than F_TOL from its
target is run once more at the code that its own step's slope puts there. The start state of
each point (vctrl, vs) comes from the runs before it (vctrl on a straight line in the frequency
through the points measured, vs per mode); the 4 GHz point starts from vctrl's reading at this
process and temperature and vs from the bias cell's operating point (dco_closed.start_state). A code
estimate off the end of the lowest or highest band by a little is placed at the end of the usable
fine range (dco_closed.split_code), and corrected from there.

Prints bw_mhz = the least of the four bandwidths at 3.0 and 5.0 GHz. Writes fll_bw.txt
(fll_bw_hz_lp0, fll_bw_hz_lp1: 4 GHz; lp1 at the corner's own temperature only),
block_currents.txt (every block's mean supply current at the 4 GHz point before the step, both
modes), fll_record.txt (every fit) and fll_runs.txt (the runs' cost). Exits non-zero when a
simulation fails, stops short, or a fit can't be made (a response that does not settle within the
run fails).
"""

import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_closed as dc  # noqa: E402
import dco_measure as dm  # noqa: E402
import fll_fit  # noqa: E402

TARGETS_HZ = (4.0e9, 3.0e9, 5.0e9)   # 4 GHz first: its runs place the other two
ROW_TARGETS_HZ = (3.0e9, 5.0e9)      # the points of the specification's row
F_TOL = 0.02                 # an operating point within 2 % of its target frequency
STEP_BIT = 6                 # the step switches this fine bit on (the base code has it clear). A step
                             # made in 4 equal parts (fine bits 4..6 counting up, a quarter of a Csw
                             # switching period apart, to average the step's phase against the
                             # switching) left a slow tail where its parts switch bits off (+2.8 MHz,
                             # 6 % of the step, over ~5 ns at tt 4 GHz low-power mode: a switched-off
                             # bit's floating node settling) that no loop model fits; a bit switching
                             # on leaves none. The phase of the step moves the figure:
                             # docs/failures/fll-step-phase.md (tt 4 GHz, four phases: 180-222 MHz
                             # low-noise, 88-156 MHz low-power mode)
STEP_LSB = 2 ** STEP_BIT     # 64 LSB, about 1.1 % of f at 4 GHz (45 MHz), 0.8 % at 3 GHz. On
                             # these cells a settled run's frequency wanders by +-60 ppm over a few ns
                             # at 4 GHz (pushing bench, tt) and by up to +-350 ppm at 3 GHz, and 16-
                             # and 32-LSB steps failed the fit's tail and drift checks at tt on that
                             # wander; 1 % moves vctrl by about 0.8 mV, inside the loop's linear range
BLOCK_CYCLES = 4
T_STEP_S = {0: 10e-9, 1: 16e-9}  # settling before the step, by mode: from the preset start the
                             # 4-cycle means at tt 4 GHz came within 0.01 % of their final value by
                             # 6.5 ns in the low-noise mode and by 11.5 ns in the low-power mode, at
                             # ss 105 C 3 GHz still 0.06 % off at 14 ns in the low-power mode (the
                             # start pulls vctrl 15-45 mV low within 0.2 ns, and the ring moves ~1.4 %
                             # of f per mV; presetting the bias nodes and the Csw node made that kick
                             # larger, not smaller: docs/failures/dco-closed-start-settling.md)
T_PRE_S = 3.5e-9             # blocks read before the step (10 periods at 3 GHz): they set f0 and
                             # show that it is settled
T_AFTER_S = {0: 10e-9, 1: 12e-9}  # record after the step: at least 3 settling times of the fit
                             # (fll_fit), which were 0.8-1.5 ns at tt; a response that the checks
                             # find unsettled is run once more with RETRY_MORE_S more before and
                             # T_AFTER_RETRY_S after the step, also when it drifted before the step:
                             # at ss 105 C 5 GHz the low-power retry's waves cut to 12 ns after the
                             # step failed the tail check (docs/failures/fll-bench-cost.md)
RETRY_MORE_S = 6e-9
T_AFTER_RETRY_S = 20e-9
MODES = (0, 1)
# The 4 GHz code's shift at 105 C from the design's line, by process: the ring runs faster hot at a
# given code, and at 105 C the line lands over F_TOL from 4 GHz at tt and ff, so that point would
# run twice. The shifts are the bench's own correction there, so that the first run is the one that
# the correction would run. Fitted on ring4 (the CI run of 6fc962f: band 2 fine 568 read 3.9963,
# 4.0305 and 4.0822 GHz at tt -40, 25 and 105 C; shifts 84.6 at tt and 155.9 at ff), then on
# ring5 from the bench's own runs (signoff sim of the fll bench as committed, schematic,
# 2026-12-21, fll_record.txt): at tt 105 C band 2 fine 653 read 4.02415 GHz with a step of
# -44.215 MHz, whose correction lies at code 2035.78 against the line's 1948.0 (87.8: fine 656);
# at ff 105 C band 4 fine 319 read 4.02864 GHz with a step of -36.943 MHz, correction at 3064.51
# against 2917.09 (147.4: fine 319, the deck that ran). None below 25 C (on ring5 the line read
# 3.99865, 4.03300 and 4.01583 GHz at tt -40, tt 25 and ff -40 C, and 4.00125 at ss -40 C in the
# low-noise run kept there), none at ss (4.07247 GHz at 105 C, inside F_TOL; a shift there would
# move the point at which the specification row's least figure is measured).
CODE_SHIFT_105_LSB = {"tt": 87.8, "ff": 147.4}
# Off the corner's own temperature (tt 25, ss 105, ff -40 C) the 4 GHz point's low-power run stops
# at its step: its bandwidth goes only to fll_bw.txt, which model/make_params.py reads from the
# corner's own folder alone, and what the later points take from it (vs, the block currents) lies
# before the step (no step there judges its drift either). The low-noise run keeps its step: its
# size is the period per LSB that places 3.0 GHz.
TO_STEP_4GHZ = (1,)
# Responses that the bench's first run finds unsettled at a point on ring5, by (process, temperature)
# and target: {mode: "before"} for a response not settled when stepped (drifting, or scattered
# beyond the step's tenth, before it), {mode: "end"} for one not settled by the end of its record.
# Such a mode runs at once as its rerun would (RETRY_MORE_S more settling than it has, and
# T_AFTER_RETRY_S after the step), so that the first run is the deck that the rerun ran and its
# figures are the same; a mode marked "before" also counts as not settled when stepped, so that the
# later points settle it longer as they did after the rerun. The runs (fll bench as committed,
# signoff sim, schematic, 2026-12-21, one ngspice at a time; fll_record.txt of each point): at
# ss 105 C the 5 GHz point in both modes (lp 0: its step within ten times the scatter before it;
# lp 1: a drift of 12.9 MHz before a step of -80 MHz), rerun for 94.7 one-core seconds after a
# first run of 58.6; at ss -40 C the 4 GHz low-noise run (a drift of -8.1 MHz before a step of
# -57 MHz; 44.0 s, its rerun 45.5 s) and the 5 GHz low-power run (settling time 4.63 ns against
# 12 ns after the step; 69.8 s, its rerun 51.9 s). ring4 reran the 5 GHz point at ss 105 C and
# the 4 GHz low-noise run at ss -40 C too (failure note "The fll bench's runs made twice or thrown
# away: 10 of its 68 one-core minutes"). At tt, ff and the other temperatures nothing was rerun.
RERUN_AT_ONCE = {("ss", 105.0): {5.0e9: {0: "before", 1: "before"}},
                 ("ss", -40.0): {4.0e9: {0: "before"}, 5.0e9: {1: "end"}}}
LIMITS = dc.ROOT / "signoff" / "oscsampclk.limits.toml"


def first_code(target, rfac, cfac, process, temp_c):
    """The code of the first run at target (the 4 GHz point): the design's line
    (dco_closed.predicted_code, which ignores temperature) plus CODE_SHIFT_105_LSB[process] in
    proportion to the temperature above 25 C (none at or below 25 C)."""
    share = min(max((temp_c - 25.0) / 80.0, 0.0), 1.0)
    return dc.predicted_code(target, rfac, cfac) + CODE_SHIFT_105_LSB.get(process, 0.0) * share


def corner_own_temperature(corner, limits=LIMITS):
    """The corner's own temperature (C) in the locked limits' corner definitions."""
    try:
        corners = {c["name"]: c for c in tomllib.loads(Path(limits).read_text())["corner"]}
        return float(corners[corner]["temp"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise dc.BenchError(f"{limits} gives no temperature of corner {corner!r}: {error!r}")


def step_codes(fine):
    """(base, base + STEP_LSB): base the code nearest to fine - STEP_LSB / 2 with STEP_BIT clear,
    so that the step switches that one bit on."""
    want = fine - STEP_LSB // 2
    candidates = [c for c in range(want - STEP_LSB, want + STEP_LSB + 1)
                  if 0 <= c and c + STEP_LSB <= dc.FINE_MAX and not c & STEP_LSB]
    if not candidates:
        raise dc.BenchError(f"fine {fine} leaves no room for the step")
    base = min(candidates, key=lambda c: (abs(c - want), c))
    return base, base + STEP_LSB


def run_point(target, band, fine, start, modes=MODES, more_s=None, after_s=None, retry=False):
    """The given modes at one code: the codes, and {mode: (fit, state before the step)}, where a
    mode whose fit failed holds its FitError in place of the fit. more_s: {mode: settling added to
    T_STEP_S} (none by default); after_s: the record after the step, one for every mode or
    {mode: seconds} (T_AFTER_S by default), where 0 stops the run at its step (its fit is None);
    retry: the deck is a rerun (its name ends in _retry)."""
    vdd = float(dc.env("SIGNOFF_VDD"))
    more_s = {mode: (more_s or {}).get(mode, 0.0) for mode in modes}
    if not isinstance(after_s, dict):
        after_s = {mode: after_s for mode in modes}
    after_s = {mode: T_AFTER_S[mode] if after_s.get(mode) is None else after_s[mode] for mode in modes}
    base, stepped = step_codes(fine)
    runs, stops = [], []
    for mode in modes:
        codes = [dc.levels(band, base, lp=mode), dc.levels(band, stepped, lp=mode)]
        assign = dc.code_params(codes, [T_STEP_S[mode] + more_s[mode]]) | {"ic_vctrl": f"{start['vctrl']:.5f}",
                                                                            "ic_vs": f"{start['vs'][mode]:.5f}"}
        runs.append((assign, f"lp{mode}"))
        stops.append(T_STEP_S[mode] + more_s[mode] + after_s[mode])
    name = f"fll_{target / 1e6:.0f}mhz_b{band}_f{base}" + ("_retry" if retry else "")
    longer = "".join(f", lp {m} settled {(T_STEP_S[m] + more_s[m]) * 1e9:.0f} ns" for m in modes if more_s[m])
    longer += "".join(f", lp {m} stopped at its step" for m in modes if not after_s[m])
    waves = dc.simulate(name, f"fll bench: {target / 1e9:.1f} GHz, band {band} fine {base} -> {stepped}, "
                        f"lp {' and '.join(str(m) for m in modes)}{longer}", dc.params([dc.levels(band, base)]), runs, stops)
    out = {}
    for mode, wave in zip(modes, waves):
        t_step = T_STEP_S[mode] + more_s[mode]
        edges = dc.ring_edges(wave, vdd)
        fit = None
        if after_s[mode]:
            a, b, f = dm.block_frequencies(edges[edges >= t_step - T_PRE_S], BLOCK_CYCLES)
            try:
                # the step acts from csw_bank's load of the stepped bit, 2 to 3 phi periods after
                # the code line's edge and upd's toggle with it (cells/csw_bank.sp), not from the edge
                t_load = dc.load_time(wave, STEP_BIT, t_step, vdd)
                fit = fll_fit.fit_step(a, b, f, t_load)
            except fll_fit.FitError as error:
                fit = error
        # before the step: the blocks' window in whole periods, for the currents and the start state
        f_pre, _, first, last = dm.window_frequency(edges, t_step - T_PRE_S, t_step)
        pre = {"f": f_pre, "vctrl": dm.mean_over(wave["time"], wave["v(vctrl)"], first, last),
               "vs": dm.mean_over(wave["time"], wave["v(vs)"], first, last),
               "currents": dc.block_currents(wave, first, last)}
        out[mode] = (fit, pre)
    return base, stepped, out


def row_figure(bandwidths):
    """The row's figure: the least bandwidth at 3.0 and 5.0 GHz over both modes, from
    {(target_hz, mode): bandwidth}; the 4 GHz point is not in the row. Every one must be there."""
    wanted = [(t, m) for t in ROW_TARGETS_HZ for m in MODES]
    missing = [key for key in wanted if key not in bandwidths]
    if missing:
        raise dc.BenchError(f"no bandwidth for {missing}")
    values = [bandwidths[key] for key in wanted]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise dc.BenchError(f"a bandwidth is not a positive number: {values}")
    return min(values)


def unsettled_before_the_step(error):
    """True when a FitError says that the response was not settled when stepped: a drift before
    the step, or blocks there scattered beyond a tenth of the step (fll_fit's words)."""
    return bool(re.search(r"drifts by .* before the step|scatter before it", str(error)))


def measure(target, band, fine, start, notes, longer=(), unsettled=None, to_step=(), at_once=None):
    """run_point, the modes in longer settling RETRY_MORE_S more before the step from the start and
    the modes in to_step stopping at their step (no fit: None); the modes of at_once ({mode:
    "before" or "end"}, RERUN_AT_ONCE's) run as their rerun would, RETRY_MORE_S more settling and a
    record of T_AFTER_RETRY_S, those marked "before" added to unsettled (when given); a mode whose
    response the fit finds unsettled (drifting before the step, its blocks there scattered beyond
    the step's tenth, or not settled by the end) is run once more with RETRY_MORE_S more settling
    than it had and a record of T_AFTER_RETRY_S; any other failure of the fit, or a second one,
    fails. A mode found unsettled before its step is added to the set unsettled (when given)."""
    at_once = at_once or {}
    if set(at_once) & set(to_step) or not set(at_once.values()) <= {"before", "end"}:
        raise dc.BenchError(f"{target / 1e9:.1f} GHz: a mode run at once as its rerun must be "
                            f"stepped and marked 'before' or 'end' ({at_once!r})")
    more = {mode: (RETRY_MORE_S if mode in longer else 0.0) + (RETRY_MORE_S if mode in at_once else 0.0)
            for mode in MODES}
    after = {mode: 0.0 for mode in to_step} | {mode: T_AFTER_RETRY_S for mode in at_once}
    for mode, when in sorted(at_once.items()):
        notes.append(f"{target / 1e9:.1f} GHz lp {mode}: run at once as its rerun ({more[mode] * 1e9:.0f} ns more before "
                     f"the step, {T_AFTER_RETRY_S * 1e9:.0f} ns after it): its first run here was not settled "
                     + ("when stepped" if when == "before" else "by the end of its record"))
        if when == "before" and unsettled is not None:
            unsettled.add(mode)
    base, stepped, out = run_point(target, band, fine, start, MODES, more, after)
    again = []
    for mode in MODES:
        fit = out[mode][0]
        if isinstance(fit, fll_fit.FitError):
            # unsettled: drifting before the step (or scattered there by the drift: at ss -40 C the
            # 4 GHz low-noise run, started 7.6 mV below its vs, still fell by 15 MHz a ns at the step
            # at 10 ns), or not settled by the end
            if not re.search(r"settle|drift|scatter before", str(fit)):
                raise fit
            if unsettled is not None and unsettled_before_the_step(fit):
                unsettled.add(mode)
            notes.append(f"{target / 1e9:.1f} GHz lp {mode}: {fit}; run again with {RETRY_MORE_S * 1e9:.0f} ns "
                         f"more before the step and {T_AFTER_RETRY_S * 1e9:.0f} ns after it")
            again.append(mode)
    if again:
        out |= run_point(target, band, fine, start, tuple(again), {m: more[m] + RETRY_MORE_S for m in again},
                         T_AFTER_RETRY_S, retry=True)[2]
    for mode in MODES:
        if isinstance(out[mode][0], fll_fit.FitError):
            raise out[mode][0]
    return base, stepped, out


def main():
    rfac, cfac = float(dc.env("SIGNOFF_RFAC")), float(dc.env("SIGNOFF_CFAC"))
    folder = Path(dc.env("SIGNOFF_DIR"))
    notes, results = [], {}
    start = dc.start_state(dc.env("SIGNOFF_PROCESS"), float(dc.env("SIGNOFF_TEMP")), dc.bias_vsw())
    line = None               # (code, period, period per LSB, vctrl, vctrl per hertz)
    unsettled = set()         # modes found unsettled before their step at a point run so far
    own = corner_own_temperature(dc.env("SIGNOFF_CORNER")) == float(dc.env("SIGNOFF_TEMP"))
    for target in TARGETS_HZ:
        code = (first_code(target, rfac, cfac, dc.env("SIGNOFF_PROCESS"), float(dc.env("SIGNOFF_TEMP")))
                if line is None else line[0] + (1 / target - line[1]) / line[2])
        if line is not None:
            start = {"vctrl": min(max(line[3] + line[4] * (target - 1 / line[1]), 0.25), 0.50), "vs": start["vs"]}
        # a mode that was not settled when stepped at an earlier point settles RETRY_MORE_S longer
        # here from the start, in place of a run and its rerun from scratch (at ss -40 C the low-noise
        # mode drifted before its step at 4.0, 3.0 and 5.0 GHz alike)
        longer = tuple(sorted(unsettled))
        for mode in longer:
            notes.append(f"{target / 1e9:.1f} GHz lp {mode}: settled {(T_STEP_S[mode] + RETRY_MORE_S) * 1e9:.0f} ns "
                         f"before the step, as this mode was not settled when stepped at an earlier point")
        for attempt in range(2):
            band, fine = dc.split_code(code)
            base, stepped, out = measure(target, band, fine, start, notes, longer, unsettled,
                                         TO_STEP_4GHZ if target == TARGETS_HZ[0] and not own else (),
                                         RERUN_AT_ONCE.get((dc.env("SIGNOFF_PROCESS"), float(dc.env("SIGNOFF_TEMP"))), {}).get(target))
            fit0, pre0 = out[0]
            f_point = pre0["f"]
            if abs(f_point / target - 1) <= F_TOL:
                break
            if attempt == 1:
                raise dc.BenchError(f"{target / 1e9:.1f} GHz: the code band {band} fine {base} gives "
                                    f"{f_point / 1e9:.4f} GHz, beyond {F_TOL:.0%}, after a correction")
            # correct on the line through this point (period per LSB from its own step)
            slope = (1 / (fit0.f0_hz + fit0.step_hz) - 1 / fit0.f0_hz) / STEP_LSB
            here = band * dc.BAND_STEP_LSB + base
            notes.append(f"{target / 1e9:.1f} GHz: band {band} fine {base} gave {f_point / 1e9:.4f} GHz; run again")
            code = here + (1 / target - 1 / f_point) / slope
        here = band * dc.BAND_STEP_LSB + base
        results[target] = (band, base, stepped, out)
        for mode in MODES:
            fit, pre = out[mode]
            if fit is None:
                notes.append(f"{target / 1e9:.1f} GHz lp {mode}: band {band} fine {base}, {pre['f'] / 1e9:.5f} GHz, "
                             f"vctrl {pre['vctrl']:.4f} V, vs {pre['vs']:.4f} V before the step; run to its step only "
                             f"(its bandwidth here is read at the corner's own temperature alone)")
                continue
            notes.append(
                f"{target / 1e9:.1f} GHz lp {mode}: band {band} fine {base} -> {stepped}, {pre['f'] / 1e9:.5f} GHz before "
                f"the step, step {fit.step_hz / 1e6:+.3f} MHz, order {fit.order}, bandwidth {fit.bandwidth_hz / 1e6:.2f} MHz "
                f"(first order: tau {fit.tau_s * 1e9:.4f} ns, {fit.bw1_hz / 1e6:.2f} MHz"
                + (f"; second order: wn {fit.wn_rad_s / (2 * math.pi) / 1e6:.2f} MHz, zeta {fit.zeta:.3f}" if fit.order == 2 else "")
                + f"), overshoot {fit.overshoot * 100:.2f} % of the step, rms residual {fit.residual_hz / 1e3:.1f} kHz, "
                f"scatter before the step {fit.noise_hz / 1e3:.1f} kHz, vctrl {pre['vctrl']:.4f} V, vs {pre['vs']:.4f} V")
        # the straight line of period against code, and vctrl along it, from this point's low-noise run
        fit0, pre0 = out[0]
        if line is None:
            slope = (1 / (fit0.f0_hz + fit0.step_hz) - 1 / fit0.f0_hz) / STEP_LSB
            if not slope > 0:
                raise dc.BenchError(f"the step of {STEP_LSB} LSB did not lower the frequency ({fit0.step_hz:+.4g} Hz)")
            line = [here, 1 / pre0["f"], slope, pre0["vctrl"], 0.0]
            start["vs"] = {mode: out[mode][1]["vs"] for mode in MODES}
        else:
            # two measured points: the line through them, and vctrl's slope in the frequency (at
            # ss 105 C, 4 and 3 GHz put 5 GHz at 0.3903 V this way against 0.3911 V measured; along
            # the period, 0.382 V: the ring's vctrl is nearer linear in f than in 1/f)
            code4, period4, vctrl4 = line[0], line[1], line[3]
            if here != code4:
                line[2] = (1 / pre0["f"] - period4) / (here - code4)
                line[4] = (pre0["vctrl"] - vctrl4) / (pre0["f"] - 1 / period4)
    for target, (band, base, stepped, out) in results.items():
        for mode in MODES:
            if out[mode][0] is not None and out[mode][0].step_hz >= 0:
                raise dc.BenchError(f"{target / 1e9:.1f} GHz lp {mode}: more Csw raised the frequency")
    worst = row_figure({(t, m): results[t][3][m][0].bandwidth_hz for t in results for m in MODES
                        if results[t][3][m][0] is not None})
    fits4 = {m: results[4.0e9][3][m][0] for m in MODES if results[4.0e9][3][m][0] is not None}
    (folder / "fll_bw.txt").write_text(
        f"# FLL closed-loop -3 dB bandwidth at 4 GHz, corner {dc.env('SIGNOFF_CORNER')} (benches/fll.py, transistors:\n"
        f"# a {STEP_LSB}-LSB fine step, benches/fll_fit.py's fit of the given order; the figure moves with the\n"
        f"# step's phase against the Csw switching, docs/failures/fll-step-phase.md); the first-order figure\n"
        f"# 1 / (2 pi tau), step time fixed, is in the comments\n"
        + "".join(f"# lp{m}: run to its step only at {dc.env('SIGNOFF_TEMP')} C (model/make_params.py reads this "
                  f"file at the corner's own temperature alone)\n" for m in MODES if m not in fits4)
        + "".join(f"# lp{m}: order {fits4[m].order}, first order {fits4[m].bw1_hz:.6g} Hz"
                  + (f", wn {fits4[m].wn_rad_s:.6g} rad/s, zeta {fits4[m].zeta:.4f}" if fits4[m].order == 2 else "") + "\n"
                  for m in fits4)
        + "".join(f"fll_bw_hz_lp{m} {fits4[m].bandwidth_hz:.6g}\n" for m in fits4))
    with open(folder / "block_currents.txt", "w") as handle:
        band, base, _, out = results[4.0e9]
        handle.write(f"# mean supply current of each block (mA, into the block), 4 GHz point (band {band} fine {base}), "
                     f"corner {dc.env('SIGNOFF_CORNER')}, vdd {dc.env('SIGNOFF_VDD')} V, over whole periods in the {T_PRE_S * 1e9:.1f} ns "
                     f"before the step; div23_cell is the divider's three 2/3 cells after tspc_div2\n")
        handle.write("block " + " ".join(f"lp{m}_ma" for m in MODES) + "\n")
        for block in dc.BLOCKS:
            handle.write(block + " " + " ".join(f"{out[m][1]['currents'][block] * 1e3:.5f}" for m in MODES) + "\n")
        handle.write("total " + " ".join(f"{sum(out[m][1]['currents'].values()) * 1e3:.5f}" for m in MODES) + "\n")
    (folder / "fll_record.txt").write_text(
        f"corner {dc.env('SIGNOFF_CORNER')}: a {STEP_LSB}-LSB fine step (fine bit {STEP_BIT} on) at "
        f"{', '.join(f'{T_STEP_S[m] * 1e9:.0f} ns (lp {m})' for m in MODES)}, "
        f"{BLOCK_CYCLES}-cycle block means, one a cycle\n" + "\n".join(notes) + "\n"
        + f"bw_mhz (least of 3.0 and 5.0 GHz, both modes) {worst / 1e6:.3f}\n")
    dc.write_runs(folder / "fll_runs.txt")
    print(f"bw_mhz = {worst / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (dc.BenchError, dm.MeasureError, fll_fit.FitError, OSError, ValueError, KeyError) as error:
        sys.exit(dc.failed("fll", error, "fll_runs.txt"))
