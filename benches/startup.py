#!/usr/bin/env python3
"""Bench startup: does the ADC clock start, and how soon, after power-up, after en low, from the
ring's latched pattern, from the bias off and through a supply step, with the FLL closed, at one
corner; and does the divider's output fb give its first edge within the watchdog's quiet time
after each en rise.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR. Its deck is benches/startup.sp,
whose circuit is benches/dco_closed.sp's (the DCO's four leaf cells, tspc_div2 and the divider's
three div23_cell on p0 as cells/divider.sp connects them, fb their output, clk_buf on n0 and p0 into
20 fF), copied in from that deck's own lines, so that the ring's cell and its phase nodes are named
in one place: that deck's Xring line (ring_of()). Nothing in the IP is a behavioural source: the
bench's sources are the supply, en and the static code lines (from the logic's supply through
1 kohm). Low-noise mode (lp 0), prop 1, rband 1, the code the corner's first 4 GHz code
(benches/fll.py first_code, split by dco_closed.split_code), the divider at N = 16.

Three ngspice runs, largest step TMAX_S, PARALLEL (2) at a time (the chain in one thread, the
latched and the bias-off runs one after the other in the other):
1. startup_chain (CHAIN_STOP_S): every node from 0 V (uic, no .ic), the supply ramped from 0 to
   vdd over T_RAMP_S, en rising at T_EN_S; then en low for 2, 8 and 32 ns (EN_LOW_S), each low
   stretch after the window of the case before it; the supply at vdd for T_SETTLED_S after the
   last en rise, whose last T_READ_S give the settled frequency at vdd; then the supply stepped
   from vdd to STEP_SHARE * vdd over T_SEDGE_S while the clock runs.
2. startup_latched (WINDOW_S["latched"]): the supply at vdd and en high from time zero, the ring's
   phases in its latched pattern (p_i = n_i, vdd at even stage index, 0 at odd), vctrl at
   LATCH_VCTRL_V and vs at LATCH_VS_V, every other node from 0 V (uic).
3. startup_bias_off (T_OFF_S + WINDOW_S["bias_off"]): the power-up's start (every node from 0 V,
   uic, the supply ramped over T_RAMP_S) with en held low until T_OFF_S, so that en rises on a DCO
   whose supply, bias cell, ring (its phases at vdd with en low: cells/ring5.sp) and divider have
   settled with the bias off, and whose vctrl is where freq_det brings it with en low (its hold and
   its power-up precharge: cells/freq_det.sp), not where a running FLL left it. Two other starts were
   tried for it (tt, 2026-12-21, schematic): an operating point of the circuit with en low did not
   converge (gmin and source stepping failed), and a uic start with the supply at vdd from time
   zero and the ring's phases at vdd by .ic left tspc_div2's output phi floating at 0.36 V, half
   the supply, with its clock p0 high, and the three div23_cell then toggled fb every 1.245 ns by
   themselves with the ring stopped (docs/failures/startup-vctrl-slew.md).

Cases (CASES), each a window from its event (WINDOW_S, sized from the simulated ns: the
configuration's comment gives the cost): the power-up (from the start of the supply ramp), each
en rise, the latched start (time zero), the start from the bias off (its en rise) and the supply
step.

Measurement (measure_case), on the ADC clock clk_adc: its rising edges at half the supply
(v(clk_adc) crossing v(vdd_s) / 2 upward, interpolated). A settled frequency (settled_frequency)
is the mean over the largest even number of whole periods inside a stretch: at vdd, the last
T_READ_S before the step (T_SETTLED_S after the last en rise), for every case at vdd (the same
code and supply; the latched and bias-off runs too); after the step, the step case's last
T_READ_S. A reference reading whose two halves differ by more than SETTLED_DRIFT is not settled,
and the bench fails. Each period's frequency (1 / the period, edge to edge) is within TOL of it or
not; the open interval from the last edge to the window's end counts as a period too, out of
tolerance when longer than 1 / ((1 - TOL) f). The case's time is from the event to the first edge
after which every period to the window's end lies within TOL (at least MIN_GOOD_PERIODS of them).
A case whose clock is outside the tolerance at the window's end (or has no edge there), whose
settled frequency could not be read (fewer than two whole periods in its stretch), or whose own
window's last T_READ_S still drifts (its halves more than SETTLED_DRIFT apart: end_settled, so
that a window shorter than a slow start cannot pass it) has no time.

The watchdog's allowance (rtl/fb_watch.sv, rtl/regs.sv WDOG.wd_quiet): after en rises the ring
must give its first fb edge within wd_quiet reference cycles (8 of REF_PERIOD_S, 32 ns at the
reset value, read from rtl/regs.sv by wd_quiet_reset). For every case with an en rise (power-up,
the three en-low cases, the bias-off start) the bench finds fb's first rising edge after the
ring's own first rising edge after the start of en's rising edge, both full swings (swing_edges:
from below a quarter of the supply to above three quarters, timed at half the supply), and gives
it from the start of en's edge (the_first_fb_edge): an fb edge of the divider's own start, before
the ring runs, does not count.

Prints no_start = the number of cases that did not run within T_LIMIT_S (never, later, or not
within their window), t_run_ns = the worst time of the cases that ran, and t_fb_ns = the latest
first fb edge after an en rise (ns from the start of en's edge) with t_fb_allow_ns = the
watchdog's allowance. A figure that can't be made is not printed, and its row fails for want of
it: t_run_ns when no case ran, t_fb_ns when a case with an en rise gave no fb edge in its window
(startup_cases.txt says which). Writes startup_cases.txt (every case's figures) and
startup_runs.txt (the runs' cost). Exits non-zero when a simulation fails, stops short, or writes a
missing or garbled waveform file, and when the reference reading at vdd is not settled.
"""

import concurrent.futures
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_closed as dc  # noqa: E402
import dco_measure as dm  # noqa: E402
from bench_common import bank_latch_ic  # noqa: E402
import fll  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "startup.sp"
CIRCUIT = dc.TEMPLATE                 # benches/dco_closed.sp: the circuit, and the ring's line in it
CIRCUIT_FROM = "* ---- the DCO"       # the circuit's lines in that deck: from this line
CIRCUIT_TO = "* ---- start"           # to the one before this
REGS = ROOT / "rtl" / "regs.sv"       # the watchdog's register and its reset values

F_TARGET_HZ = 4e9
TMAX_S = 5e-12                        # 50 a cycle at 4 GHz (dco_closed's 3 ps not kept here): with
                                      # the fast start, the same decks at 3 and 5 ps (8 ns windows;
                                      # signoff sim and scratch runs, schematic, 2026-12-21) gave every
                                      # case's time within 8 ps at tt and 7 ps at ss -40 C, the settled
                                      # frequency within 0.015 %, 34-35 % fewer time points and 23 %
                                      # less CPU; fb's first edge the same within 6 ps at ss -40 C,
                                      # and at tt up to 3.4 ns apart (t_fb_ns 4.432 against 3.848: one
                                      # fb period is 4 ns, and where the divider's count stood when
                                      # the ring stopped moved with the step); every run at the
                                      # seven points went through at 5 ps, ff -40 and 105 C too
                                      # (the loop bench's decks had stopped on "timestep too small"
                                      # at 4 and 5 ps in ff runs)
T_EDGE_S = dc.T_EDGE_S                # en's edges (the logic's driver, 20 ps)
T_RAMP_S = 0.5e-9                     # the supply's ramp at power-up
T_EN_S = 0.6e-9                       # en rises after the ramp
T_LIMIT_S = 10e-9                     # the clock must run within TOL within this time
# Each case's window from its event: the time the case's clock has to run within TOL and to show
# it over its last T_READ_S. A window shorter than T_LIMIT_S makes the case's test stricter, never
# looser: a case not settled at its window's end has no time.
WINDOW_S = {"power_up": 8e-9, "en_low_2ns": 7e-9, "en_low_8ns": 7e-9, "en_low_32ns": 7e-9,
            "supply_step": 6e-9, "latched": 12e-9, "bias_off": 9e-9}
# Sized on the runs with the fast start (freq_det's hold and precharge; signoff sim, schematic,
# 2026-12-21): the halves of each window's last 2 ns against the settled frequency. With 8 ns
# windows at ss -40 C: the power-up 2.53 / 0.90 % at 7 ns and 0.90 / 0.24 % at 8, the 32 ns en low
# -0.89 / +0.28 % at 6 ns and +0.28 / +0.34 % at 7, the bias-off start -1.76 / -0.18 % at 6 and
# -0.18 / +0.14 % at 7 (at tt every en rise within 0.4 % by 6 ns). With these windows at ss 105 C
# (5 ps): the bias-off start -1.80 / -0.66 % at 7 ns, 1.16 % apart, so its window is 9 ns; the
# power-up -0.34 / -0.11 % at 8 ns, the en rises after running within 0.33 % at 7 ns. The latched
# start, which the FLL brings down from vctrl 0.69 V: +4.73 / +0.02 % at tt at 8 ns and +80.6 /
# +58.7 % at ss -40 C, so its window is the limit and a reading. fb's first edge after en by 3.848
# ns (tt) and 1.974 ns (ss -40 C); the supply step within 5 % from 0.13-0.20 ns. With freq_det's
# hold as built (its two comparators on vctrl) the clock rose after the step to 0.95 vdd, by 1.6 %
# at ff -40 C, and fell back through its level before the step: a 3 ns window's last 2 ns read
# 4.0259 / 3.9712 GHz there, 1.37 % apart, and the step case had no settled frequency, so its
# window is 6 ns.
T_SETTLED_S = 10e-9                   # from the last en rise to the step: with the fast start the
                                      # halves read +0.343 / +0.191 % of the 20 ns reading at 8 ns and
                                      # +0.093 / +0.047 % at 10 ns at ss -40 C, -0.019 / -0.007 % at
                                      # 10 ns at tt (signoff sim, schematic, 2026-12-21); with the slow
                                      # start they had read 4.155 and 4.044 GHz at 16 ns at ss -40 C
T_READ_S = 2e-9                       # a settled frequency: 2 ns (8 periods at 4 GHz)
SETTLED_DRIFT = 0.01                  # the two halves of a settled frequency's reading agree within 1 %
                                      # (a fifth of TOL), or the reading is not settled
TOL = 0.05
MIN_GOOD_PERIODS = 2
EN_LOW_S = (2e-9, 8e-9, 32e-9)
STEP_SHARE = 0.95                     # the supply step: vdd to 0.95 vdd (0.70 -> 0.665 V at tt)
T_SEDGE_S = 50e-12                    # the step's edge
T_OFF_S = 2e-9                        # the bias-off run: en rises after this, 1.5 ns after the
                                      # supply's ramp (the chained run's fb gave its one edge of the
                                      # divider's own start 0.13 ns after the ramp, at tt)
T_NEVER_S = 1.0                       # an event time past any run's end
# The latched state as the FLL leaves a stopped ring4: vctrl 0.69 V and vs 0.19 V in the CI run of
# a80048a at tt -40 C at 14 ns (docs/failures/ripple-cold-ring-start.md)
LATCH_VCTRL_V = 0.69
LATCH_VS_V = 0.19
REF_PERIOD_S = 4e-9                   # the reference (250 MHz): the logic's clock
PARALLEL = int(os.environ.get("STARTUP_PARALLEL", "2"))   # ngspice runs at once, one thread each
SWING_LOW, SWING_HIGH = 0.25, 0.75    # a full swing of p0 or fb: from below a quarter of the supply to
                                      # above three quarters (swing_edges)


def wd_quiet_reset(path=REGS):
    """WDOG.wd_quiet's reset value (reference cycles) from rtl/regs.sv: the one reset assignment
    `wd_quiet_q <= 4'dN;`."""
    try:
        found = re.findall(r"\bwd_quiet_q\s*<=\s*4'd(\d+)\s*;", Path(path).read_text())
    except OSError as error:
        raise StartupError(f"the watchdog's register can't be read: {error}")
    if len(found) != 1:
        raise StartupError(f"{path} holds {len(found)} reset values of wd_quiet_q, not one")
    quiet = int(found[0])
    return max(quiet, 4)                # values below 4 act as 4 (rtl/fb_watch.sv)


def _chain():
    """(en times, step time, stop, cases): the chained run's schedule. A case is
    (name, event time, window end, en rise or None); each en-low stretch begins at the end of the
    window before."""
    cases = [("power_up", 0.0, WINDOW_S["power_up"], T_EN_S)]
    t, en = WINDOW_S["power_up"], {}
    for k, low in enumerate(EN_LOW_S, 1):
        name = f"en_low_{low * 1e9:.0f}ns"
        en[f"t_f{k}"], en[f"t_r{k}"] = t, t + low
        cases.append((name, t + low, t + low + WINDOW_S[name], t + low))
        t += low + WINDOW_S[name]
    t = en[f"t_r{len(EN_LOW_S)}"] + T_SETTLED_S
    if t < cases[-1][2]:
        raise StartupError("the settled stretch ends before the last en-low case's window")
    cases.append(("supply_step", t, t + WINDOW_S["supply_step"], None))
    return en, t, t + WINDOW_S["supply_step"], cases


class StartupError(dc.BenchError):
    pass


EN_TIMES_S, T_STEP_S, CHAIN_STOP_S, CHAIN_CASES = _chain()
STEP_CASE = "supply_step"
REFERENCE_S = (T_STEP_S - T_READ_S, T_STEP_S)    # the settled frequency at vdd
LATCHED_CASES = [("latched", 0.0, WINDOW_S["latched"], None)]
BIAS_OFF_STOP_S = T_OFF_S + WINDOW_S["bias_off"]
BIAS_OFF_CASES = [("bias_off", T_OFF_S, BIAS_OFF_STOP_S, T_OFF_S)]
CASES = CHAIN_CASES + LATCHED_CASES + BIAS_OFF_CASES


# ---- the deck ----

def circuit_section(path=CIRCUIT):
    """The circuit's lines of benches/dco_closed.sp (from CIRCUIT_FROM to before CIRCUIT_TO)."""
    lines = Path(path).read_text().split("\n")
    starts = [i for i, line in enumerate(lines) if line.startswith(CIRCUIT_FROM)]
    ends = [i for i, line in enumerate(lines) if line.startswith(CIRCUIT_TO)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise StartupError(f"{path} has no one section from {CIRCUIT_FROM!r} to {CIRCUIT_TO!r}")
    section = "\n".join(lines[starts[0]:ends[0]]).rstrip()
    if re.search(r"(?im)@[A-Z]+@|^\s*\.(ic|control|tran)\b", section):
        raise StartupError(f"the circuit section of {path} holds a field, an .ic or a control line")
    return section


def ring_of(section):
    """(cell, p nodes, n nodes) of the ring instance Xring in a circuit section: the nodes p0..pK
    and n0..nK in order, the cell its last word."""
    found = [re.sub(r"\s+", " ", line.strip()) for line in re.sub(r"\n\+", " ", section).split("\n")
             if re.match(r"(?i)xring\s", line)]
    if len(found) != 1:
        raise StartupError(f"the circuit holds {len(found)} Xring lines, not one")
    words = found[0].split()
    cell = words[-1]
    p = [w for w in words[1:-1] if re.fullmatch(r"p\d+", w)]
    n = [w for w in words[1:-1] if re.fullmatch(r"n\d+", w)]
    stages = len(p)
    if stages < 3 or p != [f"p{i}" for i in range(stages)] or n != [f"n{i}" for i in range(stages)]:
        raise StartupError(f"Xring's phases {p} {n} are not p0..pK and n0..nK")
    return cell, p, n


def latched_pattern(p, n, vdd):
    """{node: volts}: p_i = n_i, vdd at even stage index, 0 at odd."""
    out = {}
    for i, (a, b) in enumerate(zip(p, n)):
        out[a] = out[b] = vdd if i % 2 == 0 else 0.0
    return out


def check_ring_cell(netlist_path, cell, stages):
    """The listed cells must hold the ring's cell with two phase ports a stage."""
    text = re.sub(r"\n\+", " ", Path(netlist_path).read_text())
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise StartupError(f"{netlist_path} holds no {cell}: list it in the bench's cells")
    phases = [w for w in match[1].split() if re.fullmatch(r"[pn]\d+", w, re.I)]
    if len(phases) != 2 * stages:
        raise StartupError(f"{cell}'s phase ports are {phases}; the deck wires {stages} stages")


def params(code, sup0, en0, en_times, t_step, t_en=T_EN_S):
    """The .param lines: start levels, the event times and the static code levels."""
    times = {"t_en": t_en, **en_times}
    values = {"sup0": sup0, "en0": en0, "t_ramp": T_RAMP_S, "t_edge": T_EDGE_S, "t_step": t_step,
              "t_sedge": T_SEDGE_S, "sup_step": STEP_SHARE, **times}
    order = [times[k] for k in ("t_en", "t_f1", "t_r1", "t_f2", "t_r2", "t_f3", "t_r3")]
    if any(b - a <= 2 * T_EDGE_S for a, b in zip(order, order[1:])):
        raise StartupError(f"en's times must increase by more than two edges: {order}")
    lines = [".param " + " ".join(f"{k}={v:.9g}" for k, v in values.items())]
    pins = [pin for pin in dc.CODE_PINS if pin != "en"]
    lines.append(".param " + " ".join(f"c_{pin}={code[pin]}" for pin in pins))
    return "\n".join(lines)


def vectors(p, n):
    return ["v(clk_adc)", "v(fb)", "v(vdd_s)", "v(en)", "v(vctrl)", "v(vs)", *[f"v({x})" for x in p + n]]


def control(data, stop_s, names):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                      f"tran 1p {stop_s:.6g} 0 {TMAX_S:.3g} uic", f"wrdata {data} {' '.join(names)}",
                      "quit", ".endc"])


def fill(fields, template=TEMPLATE):
    """The deck: the template with its fields filled; a field left over is an error
    (benches/dco_closed.py fill_fields, raising StartupError)."""
    return dc.fill_fields(fields, template, StartupError)


# ---- reading and measuring ----

def read_wave(path, names, stop_s):
    """{vector: array} from an ngspice wrdata file (wr_singlescale, wr_vecnames): every vector
    there, finite, the times increasing (repeated times dropped) and reaching stop_s."""
    path = Path(path)
    if not path.exists():
        raise StartupError(f"no waveform file {path.name}")
    try:
        header = path.read_text().split("\n", 1)[0].split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StartupError(f"{path.name} is garbled: {error}")
    if table.shape[0] < 10 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise StartupError(f"{path.name} is garbled or holds too few rows")
    try:
        columns = dm.drop_repeated_times(table[:, 0], *[table[:, i] for i in range(1, table.shape[1])])
    except dm.MeasureError as error:
        raise StartupError(f"{path.name}: {error}")
    wave = {key.lower(): column for key, column in zip(header, columns)}
    missing = [v for v in ["time", *names] if v not in wave]
    if missing:
        raise StartupError(f"{path.name} lacks {missing}")
    if wave["time"][-1] < stop_s * 0.999:
        raise StartupError(f"{path.name} stopped at {wave['time'][-1]:.4g} s of {stop_s:.4g} s")
    return wave


def clock_edges(t, v, vsup):
    """Rising crossings of v through vsup / 2 (interpolated); none is an empty array."""
    t, v = dm.checked(t, v)
    _, vsup = dm.checked(t, vsup)
    d = v - 0.5 * vsup
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    return t[idx] + (-d[idx]) * (t[idx + 1] - t[idx]) / (d[idx + 1] - d[idx])


@dataclass
class Case:
    name: str
    event_s: float
    end_s: float
    t_run_s: float | None      # None: never ran
    f_hz: float | None         # the settled frequency it was judged against
    note: str
    en_rise_s: float | None = None   # the start of en's rising edge (None: no en rise in the case)
    first_fb_s: float | None = None  # fb's first rising edge after it, from the start of the edge


def _edge_times(edges):
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise dm.MeasureError("edge times must be finite and increasing")
    return e


def settled_frequency(edges, start_s, end_s):
    """The mean frequency over the largest even number of whole periods inside [start_s, end_s];
    None with fewer than two."""
    e = _edge_times(edges)
    if not end_s > start_s:
        raise dm.MeasureError(f"an empty stretch {start_s:.4g} to {end_s:.4g} s")
    e = e[(e >= start_s) & (e <= end_s)]
    periods = len(e) - 1
    periods -= periods % 2
    return periods / (e[periods] - e[0]) if periods >= 2 else None


def measure_case(name, edges, event_s, end_s, f_hz, tol=TOL):
    """The case's time from its event against the settled frequency f_hz (None: it could not be
    read, and the case never ran); see the module's docstring."""
    e = _edge_times(edges)
    if not end_s > event_s:
        raise dm.MeasureError(f"an empty window {event_s:.4g} to {end_s:.4g} s")
    if f_hz is None:
        return Case(name, event_s, end_s, None, None, "no time: no settled frequency to judge it by")
    if not (np.isfinite(f_hz) and f_hz > 0):
        raise dm.MeasureError(f"a settled frequency of {f_hz!r} Hz")
    f = float(f_hz)
    e = e[(e >= event_s) & (e <= end_s)]
    if len(e) == 0:
        return Case(name, event_s, end_s, None, f, "no time: no edge in the window")
    ok = np.abs(1.0 / (np.diff(e) * f) - 1.0) <= tol
    tail = end_s - e[-1]
    if tail > 1.0 / ((1.0 - tol) * f):
        return Case(name, event_s, end_s, None, f, f"no time: no edge over the last {tail * 1e9:.3f} ns")
    bad = np.nonzero(~ok)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    if len(ok) - first < MIN_GOOD_PERIODS:
        return Case(name, event_s, end_s, None, f, f"no time: {len(ok) - first} periods within "
                    f"{tol:.0%} at the window's end")
    return Case(name, event_s, end_s, float(e[first] - event_s), f,
                f"{len(ok) - first} periods within {tol:.0%} to the end, {len(bad)} outside before them")


def halves(edges, start_s, end_s):
    """The settled frequencies of the two halves of [start_s, end_s] (each None with fewer than two
    whole periods)."""
    middle = 0.5 * (start_s + end_s)
    return settled_frequency(edges, start_s, middle), settled_frequency(edges, middle, end_s)


def drifts(pair, drift=SETTLED_DRIFT):
    """True when a pair of half readings is missing one or differs by more than drift."""
    return None in pair or abs(pair[1] / pair[0] - 1) > drift


def _words(pair):
    return ", ".join("none" if h is None else f"{h / 1e9:.5f} GHz" for h in pair)


def end_settled(case, edges, read_s=T_READ_S, drift=SETTLED_DRIFT):
    """The case as it is when the two halves of its window's last read_s agree within drift;
    otherwise a case with no time (a clock still drifting at its window's end may leave TOL after
    it, so a window shorter than the start cannot pass it). A case with no time stays as it is."""
    if case.t_run_s is None:
        return case
    pair = halves(edges, case.end_s - read_s, case.end_s)
    if not drifts(pair, drift):
        return case
    return Case(case.name, case.event_s, case.end_s, None, case.f_hz,
                f"no time: not settled at its window's end (its last {read_s * 1e9:.0f} ns's halves read "
                f"{_words(pair)}, more than {drift:.0%} apart)", case.en_rise_s, case.first_fb_s)


def swing_edges(t, v, vsup, low=SWING_LOW, high=SWING_HIGH):
    """Rising edges of a full swing: each upward crossing of vsup / 2 (interpolated) in a rise from
    below low * vsup to above high * vsup, with no fall back below vsup / 2 between. A node that
    hovers about half the supply (p0 while the ring is starved, fb while the divider's dynamic
    nodes settle from their uic start) gives none until it swings."""
    t, v = dm.checked(t, v)
    _, vsup = dm.checked(t, vsup)
    x = v / vsup
    out, armed, pending = [], False, None
    for i in range(len(x)):
        if x[i] < low:
            armed, pending = True, None
        elif pending is not None and x[i] > high:
            out.append(pending)
            armed, pending = False, None
        elif armed and pending is None and i and x[i - 1] < 0.5 <= x[i]:
            a, b = x[i - 1] - 0.5, x[i] - 0.5
            pending = t[i - 1] + (-a) * (t[i] - t[i - 1]) / (b - a)
        elif pending is not None and x[i] < 0.5:
            pending = None
    return np.array(out)


def the_first_fb_edge(fb_edges, ring_edges, en_rise_s, end_s):
    """fb's first rising edge after the ring's first rising edge after en_rise_s, up to end_s, in
    seconds from en_rise_s; None when there is none. Taking only an fb edge that follows the ring's
    own first edge leaves out the divider's edges from its own start, which the ring did not make
    (at power-up fb rose 0.026 ns after en rose, 6.8 ns before the ring's first edge: signoff sim,
    tt, 2026-12-21)."""
    e, r = _edge_times(fb_edges), _edge_times(ring_edges)
    if not end_s > en_rise_s:
        raise dm.MeasureError(f"an empty window {en_rise_s:.4g} to {end_s:.4g} s")
    ring = r[(r > en_rise_s) & (r <= end_s)]
    if not len(ring):
        return None
    after = e[(e > ring[0]) & (e <= end_s)]
    return float(after[0] - en_rise_s) if len(after) else None


def figures(cases, limit_s=T_LIMIT_S):
    """(t_run_s or None, no_start): the worst time of the cases that ran, and the count of cases
    that did not run within limit_s."""
    if not cases:
        raise dm.MeasureError("no cases")
    times = [c.t_run_s for c in cases if c.t_run_s is not None]
    misses = sum(1 for c in cases if c.t_run_s is None or c.t_run_s > limit_s)
    return (max(times) if times else None), misses


def fb_figure(cases):
    """(t_fb_s or None, names): the latest first fb edge of the cases with an en rise, and the
    names of those with no fb edge in their window (t_fb_s is None when there is any)."""
    rising = [c for c in cases if c.en_rise_s is not None]
    if not rising:
        raise dm.MeasureError("no case with an en rise")
    missing = [c.name for c in rising if c.first_fb_s is None]
    return (None if missing else max(c.first_fb_s for c in rising)), missing


def checked_settled(edges, start_s, end_s, drift=SETTLED_DRIFT):
    """settled_frequency over [start_s, end_s] (None when the clock does not run there); a clock
    that runs there with the two halves' readings more than drift apart raises StartupError."""
    f = settled_frequency(edges, start_s, end_s)
    if f is None:
        return None
    pair = halves(edges, start_s, end_s)
    if drifts(pair, drift):
        raise StartupError(f"the clock is not settled over {start_s * 1e9:.1f}-{end_s * 1e9:.1f} ns (its halves read "
                           f"{_words(pair)}, more than {drift:.0%} apart): no settled frequency to judge the cases by")
    return f


def judge(edges, fb_edges, ring_edges):
    """(cases, settled frequency at vdd, after the step): every case of CASES measured, those at
    vdd (the latched and bias-off runs too) against the chained run's reading over REFERENCE_S,
    the step case against its own window's last T_READ_S (None, and the case no time, when that
    reading drifts), each then held to end_settled; and each case with an en rise given its first
    fb edge (the_first_fb_edge). edges, fb_edges, ring_edges: {run: edge times} of the ADC clock,
    of fb and of the ring's p0 (swing_edges) for the runs "chain", "latched" and "bias_off"."""
    f_vdd = checked_settled(edges["chain"], *REFERENCE_S)
    _, _, step_end, _ = next(c for c in CHAIN_CASES if c[0] == STEP_CASE)
    step_read = (step_end - T_READ_S, step_end)
    f_step = settled_frequency(edges["chain"], *step_read)
    if f_step is not None and drifts(halves(edges["chain"], *step_read)):
        f_step = None
    cases = []
    for run, group in (("chain", CHAIN_CASES), ("latched", LATCHED_CASES), ("bias_off", BIAS_OFF_CASES)):
        for name, event, end, rise in group:
            case = measure_case(name, edges[run], event, end, f_step if name == STEP_CASE else f_vdd)
            case.en_rise_s = rise
            if rise is not None:
                case.first_fb_s = the_first_fb_edge(fb_edges[run], ring_edges[run], rise, end)
            cases.append(end_settled(case, edges[run]))
    return cases, f_vdd, f_step


def diagnostics(wave, p, n, end_s, read_s=T_READ_S):
    """Record words: vctrl and vs over the window's last read_s, and the largest |p_i - n_i|
    there (near 0 when the ring sits in its latched common mode)."""
    t = wave["time"]
    keep = (t >= end_s - read_s) & (t <= end_s)
    spread = max(float(np.max(np.abs(wave[f"v({a})"][keep] - wave[f"v({b})"][keep]))) for a, b in zip(p, n))
    return (f"vctrl {dm.mean_over(t, wave['v(vctrl)'], end_s - read_s, end_s):.4f} V, "
            f"vs {dm.mean_over(t, wave['v(vs)'], end_s - read_s, end_s):.4f} V, largest |p_i - n_i| {spread:.3f} V")


# ---- the runs ----

def run_deck(name, title, fields, names, stop_s):
    """Write and run one deck; its waves (read_wave). Fails on any ngspice error. Its record line
    (dc.RUNS) is written once it has ended, its time points once its waves are read (two decks may
    run at once, each in a thread of its own)."""
    folder = Path(dc.env("SIGNOFF_DIR"))
    data = folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(fill({"@TITLE@": title, **fields, "@CONTROL@": control(data.name, stop_s, names)}))
    try:
        done = spice_run.ngspice(path, log, spice_run.simulated(stop_s), cwd=folder)
    except spice_run.RunError as error:
        raise StartupError(f"ngspice could not start on {path.name}: {error}")
    record = [path.name, 1, 0, done.wall_s, done.cpu_s]
    dc.RUNS.append(record)      # a list: its time points are filled in below
    text = done.text
    if re.search(r"(?i)timestep too small", text):
        raise StartupError(f"ngspice stopped on a too small time step in {path.name}; see {log}")
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|singular matrix|no such vector", line)]
    if done.returncode != 0 or bad:
        raise StartupError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    wave = read_wave(data, names, stop_s)
    record[2] = len(wave["time"])
    return wave


def decks(code, band, fine, cell, p, n, vdd):
    """{run: (deck name, title, fields, stop)} of the three runs."""
    never = {k: T_NEVER_S * (i + 1) for i, k in enumerate(("t_f1", "t_r1", "t_f2", "t_r2", "t_f3", "t_r3"))}
    pattern = latched_pattern(p, n, vdd)
    latched_ic = [f".ic v(vctrl)={LATCH_VCTRL_V} v(vs)={LATCH_VS_V}",
                  ".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in pattern.items()),
                  # en is high from the start here: the bank's code gates hold the code, as en = 0
                  # (open) leaves them in the product before the bias starts
                  bank_latch_ic("xcsw", code, vdd)]
    which = f"{cell}, band {band} fine {fine}"
    return {
        "chain": ("startup_chain", f"startup bench: power-up, en low {', '.join(f'{x * 1e9:.0f}' for x in EN_LOW_S)} "
                  f"ns, supply step to {STEP_SHARE} vdd; {which}",
                  {"@PARAMS@": params(code, 0, 0, EN_TIMES_S, T_STEP_S),
                   "@IC@": "* none: every node from 0 V (uic)"}, CHAIN_STOP_S),
        "latched": ("startup_latched", f"startup bench: from {cell}'s latched pattern, vctrl {LATCH_VCTRL_V} V; {which}",
                    {"@PARAMS@": params(code, 1, 1, never, T_NEVER_S * 7), "@IC@": "\n".join(latched_ic)},
                    WINDOW_S["latched"]),
        "bias_off": ("startup_bias_off", f"startup bench: from the bias off (the power-up with en low until "
                     f"{T_OFF_S * 1e9:g} ns); {which}",
                     {"@PARAMS@": params(code, 0, 0, never, T_NEVER_S * 7, t_en=T_OFF_S),
                      "@IC@": "* none: every node from 0 V (uic), en low until t_en"}, BIAS_OFF_STOP_S),
    }


def run_all(runs, base, names, parallel=PARALLEL):
    """{run: waves}: the chain in one thread, the other runs one after the other in the second
    (parallel 1: all one after the other)."""
    def one(run):
        name, title, fields, stop = runs[run]
        return run_deck(name, title, base | fields, names, stop)

    def rest():
        return {run: one(run) for run in runs if run != "chain"}

    if parallel < 2:
        return {"chain": one("chain"), **rest()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chain, others = pool.submit(one, "chain"), pool.submit(rest)
        return {"chain": chain.result(), **others.result()}


def main():
    vdd = float(dc.env("SIGNOFF_VDD"))
    rfac, cfac = float(dc.env("SIGNOFF_RFAC")), float(dc.env("SIGNOFF_CFAC"))
    process, temp = dc.env("SIGNOFF_PROCESS"), float(dc.env("SIGNOFF_TEMP"))
    folder = Path(dc.env("SIGNOFF_DIR"))
    header, netlist = dc.env("SIGNOFF_HEADER"), dc.env("SIGNOFF_NETLIST")
    section = circuit_section()
    cell, p, n = ring_of(section)
    dc.check_netlist(netlist)
    check_ring_cell(netlist, cell, len(p))
    allow_s = wd_quiet_reset() * REF_PERIOD_S
    band, fine = dc.split_code(fll.first_code(F_TARGET_HZ, rfac, cfac, process, temp))
    code = dc.levels(band, fine)
    names = vectors(p, n)
    base = {"@HEADER@": header, "@NETLIST@": netlist, "@DCO@": section, "@SAVE@": " ".join(names)}

    waves = run_all(decks(code, band, fine, cell, p, n, vdd), base, names)
    edges = {run: clock_edges(w["time"], w["v(clk_adc)"], w["v(vdd_s)"]) for run, w in waves.items()}
    fb_edges = {run: swing_edges(w["time"], w["v(fb)"], w["v(vdd_s)"]) for run, w in waves.items()}
    ring_edges = {run: swing_edges(w["time"], w["v(p0)"], w["v(vdd_s)"]) for run, w in waves.items()}
    cases, f_vdd, f_step = judge(edges, fb_edges, ring_edges)
    run_of = {c[0]: run for run, group in (("chain", CHAIN_CASES), ("latched", LATCHED_CASES),
                                           ("bias_off", BIAS_OFF_CASES)) for c in group}
    lines = []
    for case in cases:
        run = "never" if case.t_run_s is None else f"{case.t_run_s * 1e9:.3f}"
        f = "none" if case.f_hz is None else f"{case.f_hz / 1e9:.5f}"
        fb = "-" if case.en_rise_s is None else ("none" if case.first_fb_s is None else f"{case.first_fb_s * 1e9:.3f}")
        lines.append(f"{case.name} {case.event_s * 1e9:.3f} {case.end_s * 1e9:.3f} {run} {fb} {f} "
                     f"({case.note}; {diagnostics(waves[run_of[case.name]], p, n, case.end_s)})")
    worst, misses = figures(cases)
    t_fb, no_fb = fb_figure(cases)
    a, b = REFERENCE_S
    ref_halves = halves(edges["chain"], a, b)
    words = lambda f: "none" if f is None else f"{f / 1e9:.5f} GHz"  # noqa: E731
    (folder / "startup_cases.txt").write_text(
        f"# startup bench, corner {dc.env('SIGNOFF_CORNER')}, vdd {vdd} V, temp {temp:g} C, {cell}, band {band} "
        f"fine {fine}, lp 0, prop 1, rband {dc.RBAND}, N 16; ADC clock within {TOL:.0%} of its settled frequency, "
        f"limit {T_LIMIT_S * 1e9:.0f} ns; fb's first edge after en rises within {allow_s * 1e9:g} ns "
        f"(WDOG.wd_quiet {wd_quiet_reset()} reference cycles)\n"
        f"# settled at vdd over {a * 1e9:.1f}-{b * 1e9:.1f} ns: {words(f_vdd)} (its halves {_words(ref_halves)}); "
        f"after the step to {STEP_SHARE} vdd, over the step case's last {T_READ_S * 1e9:.0f} ns: {words(f_step)}\n"
        "# case event_ns end_ns t_run_ns first_fb_ns settled_ghz (notes)\n" + "\n".join(lines) + "\n"
        + f"t_run_ns {'none' if worst is None else f'{worst * 1e9:.3f}'}\nno_start {misses}\n"
        + f"t_fb_ns {'none' if t_fb is None else f'{t_fb * 1e9:.3f}'}"
        + (f" (no fb edge in the window of {', '.join(no_fb)})" if no_fb else "") + "\n")
    dc.write_runs(folder / "startup_runs.txt")
    print(f"no_start = {misses}")
    if worst is None:
        spice_run.say("startup", "no case ran: t_run_ns not printed, its rows fail for want of it")
    else:
        print(f"t_run_ns = {worst * 1e9:.3f}")
    print(f"t_fb_allow_ns = {allow_s * 1e9:.3f}")
    if t_fb is None:
        spice_run.say("startup", f"no fb edge in the window of {', '.join(no_fb)}: t_fb_ns not printed, "
                                 "its rows fail for want of it")
    else:
        print(f"t_fb_ns = {t_fb * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (dc.BenchError, dm.MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(dc.failed("startup", error, "startup_runs.txt"))
