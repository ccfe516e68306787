#!/usr/bin/env python3
"""Bench loop: the closed oscsampclk loop on transistors, with the logic co-simulated, at one corner.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR. Every deck it writes includes
$SIGNOFF_HEADER (the corner's models, .temp, vdd, rfac, cfac, cwire) and $SIGNOFF_NETLIST (the
eight leaf cells), then the levels above from cells/ (dco.sp, divider.sp, oscsampclk_analog.sp).

1. Preset. The analog top alone, its codes held at fixed levels through the same 1 kohm as the
   logic's outputs drive, at N = 16: the DCO's frequency at two fine codes of a band; the FLL makes
   the period linear in Csw, so the code for 4 GHz is interpolated in 1/f, and the band moves when
   that code falls outside the fine range; the control voltage and the switched-capacitor node are
   interpolated the same way.
2. Preset phase. The loop deck itself, its logic holding the preset codes, from the preset start,
   22 ns: the times of the feedback edges that this start gives. Also the ADC clock's period at
   the preset (prop 1) from 12 ns, for the record only.
3. Loop. The same deck with the logic closing the loop after the reference edge LOGIC["hold"];
   the reference (250 MHz, 30 ps edges, 200 ohm source) is placed so that this edge comes
   STEP_PS after the feedback edge of step 2 that it is compared with, so the loop starts from a
   reference phase step of STEP_PS, the feedback leading. The placement is one stretched period:
   the reference's edges before that edge come at the same times as in step 2, whose reference
   stops there (reference_source), and the period that ends at it is longer by up to one feedback
   period, so the two runs are the same deck, source for source and time step for time step,
   until the loop run's edge there: the feedback edge it is placed from is the loop run's own,
   and the divider's start-up from 0 V (cells/divider.sp) is one and the same run in both,
   whatever tie it holds (docs/failures/loop-start-ring5.md). The bench checks that: the loop
   run's feedback edges before its source starts the first acting edge must be step 2's
   (REPEAT_TOL_S). The phase error at the detector's inputs is measured once a reference cycle;
   settling, holding, static phase error and ratio error follow benches/phase.py.

Prints (the specification's loop rows): held_ns settle_ns step_ps window_ps static_phase_error_ps
ratio_error_ppm. Exits non-zero when a simulation fails, stops short, or a measure finds nothing.

Runs: two preset runs of 14 ns (3 ps largest step, analog top alone), the 22 ns preset-phase run
and the 380 ns loop run (5 ps, logic co-simulated); benches/pll.py loop adds the DCO alone at the
preset (14 ns, copies a and c). Tried and not kept: the preset runs from a start nearer their
settled state (docs/failures/loop-preset-start.md), the model's DCO from these runs
(docs/failures/loop-model-dco-from-loop-runs.md).
"""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase  # noqa: E402
from bench_common import BenchError, bank_latch_ic, env  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_REF_HZ = 250e6
# `make carry-track` alone (never CI) moves the reference a little, so that the lock falls on a
# major carry of the bank's fine code at its corner (OSC_LOOP_F_REF_HZ, within 245 to 255 MHz)
F_REF_ENV = "OSC_LOOP_F_REF_HZ"
if os.environ.get(F_REF_ENV) is not None:
    try:
        F_REF_HZ = float(os.environ[F_REF_ENV])
    except ValueError:
        raise SystemExit(f"{F_REF_ENV}={os.environ[F_REF_ENV]!r}: not a frequency in Hz")
    if not 245e6 <= F_REF_HZ <= 255e6:
        raise SystemExit(f"{F_REF_ENV}={F_REF_HZ:.6g}: outside 245 to 255 MHz")
T_REF_S = 1 / F_REF_HZ
N_DIV = 16
F_TARGET_HZ = N_DIV * F_REF_HZ
NSEL = {"nsel0": 0, "nsel1": 0, "nsel2": 0, "nsel3": 0}   # chain ratio 8, N = 16
STEP_PS = 130.0            # reference phase step the run starts with (the row asks for >= 100)
WINDOW_PS = 25.0           # lock window half-width (the row asks for <= 25)
T_CAL_S = 14e-9            # static-code runs: the FLL settles from the rough start by 8 ns (tt); the
                           # frequency is read over the second half, an even number of periods. From
                           # the settled vctrl and vs, or after a code step in one run, it took as long
                           # (docs/failures/loop-preset-start.md)
T_CAL_LP1_S = 24e-9        # the same runs in the low-power mode (lp 1; benches/ripple.py alone asks for
                           # it, through OSC_RIPPLE_LP), frequency read over the second half too: its
                           # FLL is slower (fll_bw_hz_lp1 118 against 189 MHz at tt, model/params/tt.txt).
                           # From the model bench's nominal start its period rose 0.54 % from 6.8 to
                           # 11.9 ns and then stayed within 0.03 % (252.66 to 252.71 ps in 4-cycle
                           # blocks up to 16.9 ns; the model bench's dco_lp1 run at tt of a whole
                           # signoff run on 2026-12-22, against 0.05 % by 5 ns in lp 0). Its mean over
                           # 7 to 14 ns lies 0.3 ps (7 fine LSB) under its settled period: a preset that
                           # far off walks the phase at the tracking gains
T_PHASE_S = 22e-9          # preset-phase run: long enough to hold the first feedback edge after the
                           # reference's placement allows (REF_START_S + first_act_edge() T_REF_S less
                           # the step: 16.87 ns here, 17.0 ns in benches/ripple.py), which comes within
                           # a feedback period, at most 21.2 ns with the clock RUNNING_TOL slow (20.42,
                           # 19.73 and 19.61 ns at tt, ss and ff). A 22 ns run at tt gave the 24 ns
                           # run's feedback and ADC clock edges to the last digit, 8 s of one core less
T_LOOP_S = 380e-9          # loop run: the loop must settle by 130 ns to hold 250 ns (it settled at
                           # 96.6, 91.9 and 63.8 ns at tt, ss and ff in the CI runs of 3cab047 and
                           # 6fc962f); the lock flag rises about 4 16-cycle windows after the loop first
                           # acts at 18 to 21 ns (275.6, 274.9 and 274.8 ns in the run of 6fc962f). The
                           # loop deck costs 3.4 to 4.1 s of one core a simulated ns (tt to ff; 263 to
                           # 364 time points a ns) with a 5 ps step. That run's 400 ns data cut at 380 ns
                           # (the same steps up to there: the stop time sets none of them) read held
                           # 283.4 / 288.1 / 316.3 ns (303.4 / 308.1 / 336.3 at 400), static phase error
                           # 6.18 / 2.79 / 5.25 ps (5.66 / 2.73 / 5.33) and ratio error 86.5 / 62.9 /
                           # 50.4 ppm (83.4 / 53.9 / 55.4) at tt / ss / ff; cut at 370 ns the static
                           # error at tt read 6.53 ps, more than a tenth of its margin from 5.66
REF_START_S = 1e-9         # the reference's first edge starts here in every run, after the logic's
                           # reset pulse (0.35 ns); the loop run's placement stretches one later period,
                           # where the preset-phase run's reference stops
REF_EDGE_S = 30e-12        # the reference source's rise and fall times
REPEAT_TOL_S = 0.1e-12     # the loop run's feedback edges before its source starts the first acting edge
                           # lie within this of the preset-phase run's: the same deck up to there, so the
                           # same times to the digit. With the preset-phase run's reference running on
                           # unstretched (a first trial), the
                           # feedback edges up to its own edge `act` were the same to the digit, and the
                           # one after it, which placed the reference, moved 2.16 ps at ff (signoff sim,
                           # 2026-12-21): the steps taken at the reference edge that one run alone had
HELD_MIN_FOR_FIGURES_S = 20e-9   # a held window shorter than this gives no static or ratio error
CODE_READ_S = 2.5e-9       # codes read this long after each compared reference edge: the logic updates
                           # them at the falling edge 2 ns after it (the record for the plot)
FB_SETTLED_S = 10e-9       # preset-phase run: the feedback edge that the reference is placed from
                           # is the first after this (at tt the feedback period was 3920 ps from
                           # 6.2 to 10.2 ns, 4001 ps after: the FLL still settling from the preset)
PERIOD_FROM_S = 12e-9      # preset-phase run: the ADC clock's mean period at the preset codes (prop 1)
                           # from here to the run's end, for the record (loop_preset.txt) beside the DCO
                           # alone's (benches/pll.py loop), which the model takes
                           # (docs/failures/loop-model-dco-from-loop-runs.md): from 12 ns the FLL has
                           # settled from the preset start within 0.05 ps (4 ns blocks at tt and ff)
TMAX_CAL_S = 3e-12         # largest time step, preset runs (83 a cycle at 4 GHz; 4 ps and 5 ps stopped on
                           # "timestep too small" in ff preset runs, 3 ps and 2.5 ps ran through)
TMAX_LOOP_S = 5e-12        # largest time step, loop and preset-phase runs: 50 a cycle at 4 GHz. With
                           # xtrtol = 7 (below) a 24 ns loop deck at tt took 40 s at 5 ps, 46 s at 4 ps
                           # and 55 s at 3 ps, against 104 s at 3 ps with the trtol of 1 that XSPICE
                           # sets by itself; feedback edges moved by at most 2 ps (start-up) and
                           # 0.5 ps (settled) between those runs (docs/failures). 7 ps cost 11 % less in
                           # the 400 ns run at tt and moved the static phase error by 1.05 ps and the
                           # ratio error by 34 ppm, the DCO's period by 294 ppm at ff
                           # (docs/failures/loop-timestep-7ps.md)
XTRTOL = 7                 # trtol with XSPICE code models present: ngspice's analog default
FINE_BITS, BAND_BITS = 10, 3
FINE_MAX = 2 ** FINE_BITS - 1
FINE_EDGE = 128            # keep the preset this far from either end of the fine range (the integral path
                           # then has 128 LSB, about 90 MHz, of room either way)
R_CODE_OHM = 1000          # source impedance of every code line (the logic's output driver)

# Design values of the DCO (cells/csw_bank.sp and cells/ring5.sp headers): where the typical
# corner puts 4 GHz, the ring's range band for it, and the two fine codes the preset measures.
BAND_GUESS = {"tt": 2, "ss": 1, "ff": 4}   # where the design puts 4 GHz by corner (cells/dco.sp);
                           # a start for the search below, which moves the band when the code
                           # falls outside the fine range (any other corner name starts at band 2)
RBAND = 1
FINE_A, FINE_B = 256, 768
CODES_PER_BAND = 674       # band step 472 fF over the fine LSB 0.70 fF (cells/csw_bank.sp)
PROP_LSB = 0.825           # the proportional unit in fine LSBs (0.5775 fF over 0.70 fF,
                           # cells/csw_bank.sp): the preset runs hold prop = 1, the locked loop
                           # dithers it about 1/2, so the fine code for lock is PROP_LSB/2 higher
# Loop filter (rtl/dlf.sv): five acquisition gears, each with half the gains of the one before,
# then the tracking gear. This run starts near lock (the preset above), so it sets the
# acquisition gains for a phase pull-in rather than the design's reset values (which pull in from
# the band search with the fine code at mid-range): gear 0 with kp0 = 14 fine LSB (about 10 ps a
# cycle each way at 0.7 MHz an LSB) and ki0 = 192/256 LSB a cycle (256/256 until the Csw bank's
# capture added 2.5 phi periods to the loop's latency, 4.0 ns in all at 4 GHz with d_cosim's
# delay: the loop model's noiseless step of 145 ps then settled in the 25 ps window after 68 / 68 /
# 48 ns at tt / ss / ff with 256 and 44 / 40 / 48 ns with 192, the worst over steps of 130 to 160
# ps and preset errors of -4 to +4 LSB 84 / 80 / 80 against 68 / 72 / 76 ns; on transistors at tt
# ki0 256 settled at 157.35 ns with the capture, against 65.35 ns without; scratch runs of
# model/loop.py on model/params, 2026-12-22); a gear ends after 2 reversals
# of the decision in it (one turn of its limit cycle) or 24 cycles. Tracking is the design's: the
# prop unit alone (kp1 = 0) and ki1 = 4/256 LSB (model/loop.py design()). A throw-away per-cycle
# model (this filter, the FLL as a 30 to 80 MHz lag, the update at the falling edge plus 1 ns of
# d_cosim delay) settled within 27 cycles (20 ps window) for preset errors of -4 to +4 LSB, steps
# of 130 to 150 ps and 0.8 to 1.25 times the DCO gain with kp0 14 (and ki1 16/256 in that model;
# 4/256 since, from the budget); one shift from pull-in to
# tracking gains did not settle (rtl/dlf.sv). On transistors (CI run): settled at 78.7 to 80.5 ns.
# Lock in this run: 16-cycle windows (two good windows must fit the 380 ns run; the design's reset
# value is 128), judged by the integral code's spread over two windows (at most 3 LSB) and its
# distance from the ends (16 LSB); the run and balance limits judge nothing here (run_max 64 lies
# above any run of the 100-cycle run's tracking, balance 32 equals the pair's 32 decisions): the
# noiseless tracking loop holds one decision for up to 17 cycles, its limit cycle's period,
# which a noise-dominated loop's statistics (the design's 100 of 128 and 64 over two windows) do
# not describe. The drift judgment keeps its reset values (drift_win 2048, drift_max 256: no drift
# window ends in this run). Loss of lock on a run over 64 or the integral at an end; run_boost 80 and boost
# gear 2 are the design's (rtl/regs.sv) and do not act in this run (its runs are shorter). The
# noise self-adjustment is off (noise 0), so its settings do not act (noise_confirm is the reset
# value 6).
LOGIC = {"settle": 0, "hold": 1, "kp0": 14, "kp1": 0, "ki0": 192, "ki1": 4, "gear0": 24, "gear_flips": 2,
         "dsm": 1, "noise": 0, "noise_set": 64, "noise_hys": 8, "noise_lag": 0, "noise_confirm": 6, "n": N_DIV,
         "run_max": 64, "run_lol": 64, "balance": 32, "lol_balance": 16, "wander": 3, "lock_edge": 16,
         "lock_win": 16, "run_boost": 80, "boost_gear": 2}

ANALOG_PORTS = ("vdd vss ref fb sgn clk_adc en lp rband0 rband1 band0 band1 band2 "
                + " ".join(f"fine{i}" for i in range(FINE_BITS)) + " prop nsel0 nsel1 nsel2 nsel3 upd")
# upd: the logic's code-update flag into csw_bank's capture (cells/csw_bank.sp); static (0) in the
# preset runs, whose codes are held, so their bank keeps the code its code gates start with
CODE_PINS = ["en", "lp", "rband0", "rband1", "band0", "band1", "band2",
             *[f"fine{i}" for i in range(FINE_BITS)], "prop", *NSEL, "upd"]
NODE_BANK = "xdut.xdco.xcsw"   # csw_bank inside the analog top, whose code gates the start presets
# The logic's outputs in the order of the co-simulation wrapper's output vector
# (benches/oscsampclk_cosim.sv); lock, lol and cal_fail are flags, the rest code pins.
LOGIC_OUTPUTS = ["en", "lp", "rband0", "rband1", "band0", "band1", "band2",
                 *[f"fine{i}" for i in range(FINE_BITS)], "prop", "lock", "lol", "cal_fail",
                 "nsel0", "nsel1", "nsel2", "nsel3", "upd"]
FLAGS = ("lock", "lol", "cal_fail")
# Nodes that the start state presets (hierarchical names inside the analog top).
NODE_VCTRL = "xdut.vctrl"
NODE_VS = "xdut.vs"


def codes_of(band, fine, prop=1, lp=0, rband=RBAND):
    levels = {"en": 1, "lp": lp, "prop": prop}
    levels |= {f"rband{i}": (rband >> i) & 1 for i in range(2)}
    levels |= {f"band{i}": (band >> i) & 1 for i in range(BAND_BITS)}
    levels |= {f"fine{i}": (fine >> i) & 1 for i in range(FINE_BITS)}
    return levels | NSEL | {"upd": 0}


# The analog top's supply: the corner's vdd, clean. benches/ripple.py passes a source with supply
# ripple in its place; the reference source and the logic's code drivers are not fed from it.
SUPPLY = "Vdd vdd 0 {vdd}"


def deck_head(title, supply=SUPPLY):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    return "\n".join([
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/dco.sp"',
        f'.include "{ROOT}/cells/divider.sp"',
        f'.include "{ROOT}/cells/oscsampclk_analog.sp"',
        # A charge tolerance of 0.1 fC, below the fC that the small nodes carry: with ngspice's default
        # (10 fC) the step control let the trapezoidal rule stop on "timestep too small" (docs/failures)
        ".options chgtol=1e-16",
        supply,
        f"Xdut {ANALOG_PORTS} oscsampclk_analog".replace(" vss ", " 0 ", 1),
        *[f"R{pin} {pin}_drv {pin} {R_CODE_OHM}" for pin in CODE_PINS],
        *[f"Cw_{pin} {pin} 0 {{cwire}}" for pin in CODE_PINS],
    ])


def start_state(vctrl, vs):
    """The preset start: control voltage and switched-capacitor node at their values for the
    preset code, the ring's phases in a static pattern; every other node starts at 0 V (uic)."""
    return [f".ic v({NODE_VCTRL})={vctrl:.5f} v({NODE_VS})={vs:.5f}"] + START_NODES


# Ring start state (cells/ring5.sp): one static pattern of the ten phases with one stage in
# transition, so the ring starts oscillating at once instead of from its metastable point.
START_NODES = [".ic v(xdut.p0)=0 v(xdut.p1)={vdd} v(xdut.p2)=0 v(xdut.p3)={vdd} v(xdut.p4)=0 "
               "v(xdut.n0)={vdd} v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0 v(xdut.n4)={vdd}"]


RUNS = []   # (deck, time points, wall seconds, CPU seconds) of every ngspice run, for the record


def run_ngspice(deck, name, stop_s):
    """Run one deck; a run that stops on "timestep too small" is run once more with two thirds of
    its largest step (recorded in loop_runs.txt). Any other failure, or a second stop, fails."""
    try:
        return _run_once(deck, name, stop_s)
    except StepTooSmall as error:
        match = re.search(r"(?m)^(\.tran \S+ \S+ 0 )(\S+)( uic)$", deck)
        if not match:
            raise BenchError(str(error))
        smaller = float(match[2]) * 2 / 3
        print(f"loop bench: {name} stopped on a too small step; run again with a largest step of {smaller:.3g} s",
              file=sys.stderr)
        return _run_once(deck[:match.start()] + f"{match[1]}{smaller:.4g}{match[3]}" + deck[match.end():], name, stop_s)


class StepTooSmall(BenchError):
    pass


def _run_once(deck, name, stop_s):
    folder = Path(env("SIGNOFF_DIR"))
    path, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    path.write_text(deck.replace("@DATA@", str(data)))
    try:
        # no time-out of its own: each run is bound by its stop time, the bench by signoff's minutes
        done = spice_run.ngspice(path, log, spice_run.simulated(stop_s), cwd=folder)
    except spice_run.RunError as error:
        raise BenchError(f"ngspice could not start on {path.name}: {error}")
    text = done.text
    # recorded before it is judged: a failed run's seconds count too
    RUNS.append((path.name, 0, done.wall_s, done.cpu_s))
    if "Timestep too small" in text:
        raise StepTooSmall(f"ngspice stopped on a too small time step in {path.name}; see {log}")
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|singular matrix|no such vector", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    if not data.exists():
        raise BenchError(f"ngspice wrote no data for {path.name}; see {log}")
    table = np.loadtxt(data, skiprows=1)
    names = data.read_text().split("\n", 1)[0].split()
    if table.ndim != 2 or len(table) < 10:
        raise BenchError(f"{data.name} holds too few rows")
    columns = phase.drop_repeated_times(table[:, 0], *[table[:, i] for i in range(1, table.shape[1])])
    waves = {key.lower(): column for key, column in zip(names, columns)}
    if waves["time"][-1] < stop_s * 0.999:
        raise BenchError(f"{path.name} stopped at {waves['time'][-1]:.4g} s of {stop_s:.4g} s; see {log}")
    RUNS[-1] = (path.name, len(table), done.wall_s, done.cpu_s)
    return waves


def write_runs(path):
    """A record of every ngspice run in RUNS (the loop bench's loop_runs.txt, the ripple bench's
    ripple_runs.txt): time points 0 where a run failed before its data was read."""
    spice_run.write_record(path, ["deck", "time_points"], RUNS,
                           "one ngspice run a line, one thread each; cpu_s its user + system seconds")


def control(vectors):
    # .save keeps only the vectors written out (by default ngspice keeps every node: 1.2 GB in a
    # 600 ns loop run). xtrtol: with an XSPICE code model in the deck ngspice sets trtol to 1
    # unless this variable is set; that doubled the loop deck's time points (docs/failures).
    return "\n".join([f".save {' '.join(vectors)}",
        ".control", f"set xtrtol={XTRTOL}", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
        f"wrdata @DATA@ {' '.join(vectors)}", "quit", ".endc", ".end", ""])


def calibrate_run(band, fine, name, start=None, lp=0):
    """The analog top with its codes held, from the preset start (vctrl, vs) or a rough one, in
    bias mode lp (T_CAL_S in the low-noise mode, T_CAL_LP1_S in the low-power mode)."""
    vdd = float(env("SIGNOFF_VDD"))
    t_cal = run_length(lp)
    lines = [deck_head(f"oscsampclk preset run {name}: band {band} fine {fine}"
                       + (f", lp {lp}" if lp else ""))]
    for pin, level in codes_of(band, fine, lp=lp).items():
        lines.append(f"V{pin}_drv {pin}_drv 0 {{{'vdd' if level else 0}}}")
    lines += ["Vref ref_src 0 0", "Rref ref_src ref 200"]
    lines += start_state(*(start or (0.5 * vdd, 0.2 * vdd)))
    lines.append(bank_latch_ic(NODE_BANK, codes_of(band, fine, lp=lp), "vdd"))
    lines.append(f".tran 1p {t_cal} 0 {TMAX_CAL_S} uic")
    lines.append(control(["v(xdut.p0)", "v(fb)", f"v({NODE_VCTRL})", f"v({NODE_VS})"]))
    waves = run_ngspice("\n".join(lines), name, t_cal)
    t = waves["time"]
    late = t > t_cal / 2
    rises = phase.edges(t, waves["v(xdut.p0)"], vdd / 2)
    # lp 1: whole groups of four periods. There the Csw bank switches at fout/4 and p0's periods
    # follow a pattern of four (239.6, 240.5, 234.5 and 231.1 ps at fine 256, tt): an even count
    # of them read the period 0.145 ps long and put the preset 2 LSB low, a DCO 1.4 MHz fast that
    # the tracking gains did not pull in (docs/failures/ripple-lp1-preset-period-pattern.md)
    f = phase.frequency(rises, t_cal / 2, t_cal, multiple=4 if lp else 2)
    fb_rises = phase.edges(t, waves["v(fb)"], vdd / 2)   # the divider must run in a preset run too
    return {"f": f, "vctrl": float(np.mean(waves[f"v({NODE_VCTRL})"][late])),
            "vs": float(np.mean(waves[f"v({NODE_VS})"][late])), "fb": fb_rises}


def run_length(lp):
    """The preset runs' length (s) in bias mode lp: T_CAL_S (lp 0) or T_CAL_LP1_S (lp 1)."""
    if lp not in (0, 1):
        raise BenchError(f"bias mode lp {lp!r}: 0 (low noise) or 1 (low power)")
    return T_CAL_LP1_S if lp else T_CAL_S


PRESET_FINE_ENV = "OSC_LOOP_PRESET_FINE"   # set by `make carry-track` alone: the preset's fine code


def calibrate(lp=0):
    """The preset for N = 16 in bias mode lp (the loop bench: 0; benches/ripple.py may ask for 1):
    band, fine code, vctrl, vs and the period's slope a fine LSB, from two preset runs in that mode
    (in the low-power mode their names carry _lp1)."""
    band = BAND_GUESS.get(env("SIGNOFF_CORNER"), 2)
    tag = "_lp1" if lp else ""
    for attempt in range(4):
        a = calibrate_run(band, FINE_A, f"preset{tag}_b{band}_f{FINE_A}", lp=lp)
        b = calibrate_run(band, FINE_B, f"preset{tag}_b{band}_f{FINE_B}", (a["vctrl"], a["vs"]), lp=lp)
        code, slope = phase.code_for_frequency(FINE_A, a["f"], FINE_B, b["f"], F_TARGET_HZ)
        if FINE_EDGE <= code <= FINE_MAX - FINE_EDGE:
            fine = int(round(code + PROP_LSB / 2))
            forced = os.environ.get(PRESET_FINE_ENV)
            if forced is not None:
                # `make carry-track` only (never CI): the preset put on a fine code of its own,
                # e.g. on a major carry of the bank, with vctrl and vs interpolated there
                if not re.fullmatch(r"\d+", forced) or not FINE_EDGE <= int(forced) <= FINE_MAX - FINE_EDGE:
                    raise BenchError(f"{PRESET_FINE_ENV}={forced!r}: a fine code within {FINE_EDGE}..{FINE_MAX - FINE_EDGE}")
                print(f"loop bench: the preset forced to fine {forced} (4 GHz lies at {code:.1f})", file=sys.stderr)
                fine = int(forced)
            w = (fine - FINE_A) / (FINE_B - FINE_A)
            vctrl = a["vctrl"] + w * (b["vctrl"] - a["vctrl"])
            vs = a["vs"] + w * (b["vs"] - a["vs"])
            return band, fine, vctrl, vs, slope
        # move by the bands that the code's distance from mid-range spans (at least one)
        step = int(round((code - (FINE_MAX + 1) / 2) / CODES_PER_BAND)) or (1 if code > FINE_MAX - FINE_EDGE else -1)
        if not 0 <= band + step < 2 ** BAND_BITS:
            raise BenchError(f"4 GHz lies outside the bands at this corner (band {band}, code {code:.1f})")
        band += step
    raise BenchError("no band holds 4 GHz within the fine range")


def reference_edges(act, stretch, stop_s):
    """The times (s) at which the reference source's rising edges start: every T_REF_S from
    REF_START_S, with the period that ends at edge `act` (counted from 0) longer by stretch (0 up to
    one period), the edges from `act` on that much later; the last edge starts before stop_s.
    stretch None: the edges before `act` alone (the reference stops low after edge act - 1)."""
    if stretch is not None and not 0 <= stretch <= T_REF_S:
        raise BenchError(f"a reference period stretched by {stretch * 1e12:.1f} ps: it must lie within one period")
    if act < 1:
        raise BenchError(f"the stretched period must end at an edge after the first, not at edge {act}")
    edges = []
    k = 0
    while True:
        if stretch is None and k >= act:
            return edges
        start = REF_START_S + k * T_REF_S + (stretch if k >= act else 0.0)
        if start >= stop_s:
            return edges
        edges.append(start)
        k += 1


def reference_source(act, stretch, stop_s):
    """The reference source Vref (ref_src to ground): 0 to vdd pulses of REF_EDGE_S ramps and half a
    period high, their rising edges starting at reference_edges(act, stretch, stop_s); a
    piecewise-linear source, written point by point, so that the preset-phase run (stretch None: no
    edge from `act` on) and the loop run with the same act hold the same points up to the loop
    run's edge `act`. ngspice sets a
    PWL source's breakpoints one point ahead as time advances, so a later point sets no earlier
    time step."""
    points = ["0 0"]
    high = T_REF_S / 2 - REF_EDGE_S
    for rise in reference_edges(act, stretch, stop_s):
        points += [f"{rise:.6e} 0", f"{rise + REF_EDGE_S:.6e} {{vdd}}", f"{rise + REF_EDGE_S + high:.6e} {{vdd}}",
                   f"{rise + 2 * REF_EDGE_S + high:.6e} 0"]
    lines = ["Vref ref_src 0 pwl("]
    for i in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[i:i + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def loop_deck(band, fine, start, act, stretch, hold, stop_s, title, logic=None, supply=SUPPLY, more_probes=(),
              lp=0):
    """The whole analog top with the logic co-simulated, preset to band and fine; the logic holds
    the preset for hold reference cycles after it has loaded it, then closes the loop. The
    reference's period that ends at its edge act is stretched by stretch (reference_source): the
    preset-phase run passes the loop run's act and None (its reference stops there). logic (the
    logic's settings, LOGIC when None), supply (the analog top's supply line), more_probes (vectors
    written besides the loop's own) and lp (the bias mode that the logic drives from the start, held:
    the noise self-adjustment is off) are for benches/ripple.py; the loop bench leaves them."""
    run_length(lp)                    # lp 0 or 1, else fails
    vdd = float(env("SIGNOFF_VDD"))
    settings = (LOGIC if logic is None else logic) | {"hold": hold, "band": band, "fine": fine, "rband": RBAND,
                                                      "lp": lp}
    args = [f"+{key}={value}" for key, value in settings.items()]
    vvp = ROOT / "build/cosim/oscsampclk_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: make cosim builds it")
    link = Path(env("SIGNOFF_DIR")) / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    digital = [f"d{pin}" for pin in LOGIC_OUTPUTS]
    analog = [pin if pin in FLAGS else f"{pin}_drv" for pin in LOGIC_OUTPUTS]
    lines = [deck_head(title, supply)]
    lines += [reference_source(act, stretch, stop_s),
              "Rref ref_src ref 200",
              # rst_n high, then a reset pulse: the logic's registers reset on rst_n's falling edge,
              # so a level held low from time zero, with no edge and no clock, would leave them unknown
              "Vrst rst_src 0 pwl(0 {vdd} 2p {vdd} 7p 0 0.3n 0 0.35n {vdd})",
              # XSPICE model parameters take numbers, not expressions: the corner's vdd is written in
              # one threshold at mid-supply: with in_low below in_high the bridge passes 0 -> x -> 1
              # on every edge, and Icarus takes 0 -> x and x -> 1 as two rising edges, so the logic
              # counted and integrated twice a reference cycle (docs/failures)
              f".model tobits adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=1p fall_delay=1p)",
              f".model tolevels dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={0.5 * vdd:.4f} t_rise=20p t_fall=20p)",
              f'.model logic d_cosim(simulation="ivlng" sim_args=["./cosim.vvp" {" ".join(chr(34) + a + chr(34) for a in args)}])',
              # fb, the divider's output, into the logic's watchdog (rtl/fb_watch.sv): one more bit
              # of the input vector (benches/oscsampclk_cosim.sv's inputs clk rst_n sgn fb). Its cost
              # (signoff sim loop, schematic, tt, 2026-12-21): 194 more input events to the logic in
              # the 380 ns loop run (fb's crossings of vdd/2; ref's are 188) and no more time points
              # (99 306, 261 a ns, against 263 a ns in the CI run of 14e63d6); the bench 1854 s of
              # one core (30.9 minutes; the configuration's comment: 31.8 before)
              "Aclk [ref rst_src sgn fb] [dclk drst dsgn dfb] tobits",
              # sgn into the logic's input: the bridge reads the level and loads nothing, so the
              # input stage of a kit buffer stands for the logic's input pin (BUFx2_ASAP7_75t_R: 0.53
              # fF in the kit's TT Liberty; pmos_rvt and nmos_rvt nfin 3, as the kit's x1 stages), on
              # a supply of its own (the logic's, which benches/ripple.py leaves clean)
              *SGN_LOAD,
              *FB_LOAD,
              f"Alogic [dclk drst dsgn dfb] [{' '.join(digital)}] logic",
              f"Alevels [{' '.join(digital)}] [{' '.join(analog)}] tolevels",
              *[f"R{flag} {flag} 0 1meg" for flag in FLAGS]]
    lines += start
    # the bank's code gates hold the preset that the logic drives from the start (prop 1)
    lines.append(bank_latch_ic(NODE_BANK, codes_of(band, fine, lp=lp), "vdd"))
    lines.append(f".tran 1p {stop_s} 0 {TMAX_LOOP_S} uic")
    probes = ["v(ref)", "v(fb)", "v(clk_adc)", "v(lock)", "v(cal_fail)", "v(prop_drv)",
              *[f"v(fine{i}_drv)" for i in range(FINE_BITS)], f"v({NODE_VCTRL})", *more_probes]
    lines.append(control(probes))
    return "\n".join(lines)


# fb into the logic's input the same way: the input stage of a kit buffer on the logic's supply
# (BUFx2_ASAP7_75t_R's first stage, as for sgn), the load that the logic's fb pin puts on the
# divider's output beside the detector
FB_LOAD = ["Nfb_p fb_in fb vdd_lgc vdd_lgc pmos_rvt l=20n nfin=3",
           "Nfb_n fb_in fb 0 0 nmos_rvt l=20n nfin=3",
           "Cw_fb_in fb_in 0 {cwire}"]

SGN_LOAD = ["Vdd_lgc vdd_lgc 0 {vdd}",
            "Nsgn_p sgn_in sgn vdd_lgc vdd_lgc pmos_rvt l=20n nfin=3",
            "Nsgn_n sgn_in sgn 0 0 nmos_rvt l=20n nfin=3",
            "Cw_sgn_in sgn_in 0 {cwire}"]


def flag_edges(t, flag, level, rising):
    """The lock flag's rises (or falls); a flag that never moves that way has none. A flag with
    values that are not finite is a garbled run and raises."""
    if not np.all(np.isfinite(flag)):
        raise BenchError("the lock flag holds values that are not finite")
    try:
        return list(phase.edges(t, flag, level, rising))
    except phase.MeasureError:
        return []


def place_reference(fb_preset, act, lead_s, lag_s=0.0):
    """The stretch of the reference's period before its edge `act` (reference_source) and the
    feedback edge it is placed from: edge `act`, whose source starts at REF_START_S + act T_REF_S +
    stretch and reaches the detector lag_s later, comes lead_s after the first feedback edge of the
    preset-phase run (fb_preset) after FB_SETTLED_S for which the stretch is 0 or more. A stretch
    of more than one period (a missing feedback edge) fails, as does a run with no such edge."""
    unstretched = REF_START_S + act * T_REF_S + lag_s
    fb = np.asarray(fb_preset)
    fb = fb[(fb > FB_SETTLED_S) & (fb + lead_s >= unstretched)]
    if len(fb) == 0:
        raise BenchError(f"no feedback edge after {max(FB_SETTLED_S, unstretched - lead_s) * 1e9:.2f} ns in the "
                         "preset-phase run")
    stretch = float(fb[0] + lead_s - unstretched)
    if stretch > T_REF_S:
        raise BenchError(f"the feedback edge that places the reference comes {stretch * 1e9:.3f} ns after the "
                         "unstretched edge: more than a period (a feedback edge is missing)")
    return stretch, float(fb[0])


def check_repeated_start(fb_preset, fb_loop, t_act):
    """The loop run repeats the preset-phase run up to the time its reference source starts the
    edge the loop first acts on (t_act; the decks differ from there): the same feedback edges
    before it, each within REPEAT_TOL_S. Returns the largest difference (s); a missing, extra or
    moved edge fails (the start did not repeat, so the step would not be the one placed)."""
    before_a = np.asarray(fb_preset)[np.asarray(fb_preset) < t_act - 2 * REPEAT_TOL_S]
    before_b = np.asarray(fb_loop)[np.asarray(fb_loop) < t_act - 2 * REPEAT_TOL_S]
    if len(before_a) == 0 or len(before_a) != len(before_b):
        raise BenchError(f"the loop run gives {len(before_b)} feedback edges before the first acting edge's start at "
                         f"{t_act * 1e9:.4f} ns, the preset-phase run {len(before_a)}: the start did not repeat")
    worst = float(np.max(np.abs(before_a - before_b)))
    if worst > REPEAT_TOL_S:
        raise BenchError(f"a feedback edge before the first acting edge moved {worst * 1e12:.3f} ps from the "
                         "preset-phase run's: the start did not repeat")
    return worst


def first_act_edge(hold):
    """Index (from 0) of the reference rising edge whose decision the logic acts on first: the
    co-simulation wrapper's timeline counts the logic's falling edges from 1 after rst_n rises;
    the reset releases at the second, en rises at the third, the preset loads at the fourth (with
    settle = 0) and the loop's first update comes at the falling edge 4 + settle + hold, which
    reads the decision of the rising edge before it (benches/oscsampclk_cosim.sv). The bench's
    reset ends before the reference's first edge, so falling edge k follows rising edge k - 1."""
    return 3 + LOGIC["settle"] + hold


def measured_step(times, errors, ref_edges, index):
    """The phase error at reference edge `index`, the one the loop first acts on: it must be
    there (paired) and the feedback must lead (a negative error, as the reference is placed)."""
    at = np.nonzero(np.abs(times - ref_edges[index]) < 1e-15)[0]
    if len(at) != 1:
        raise BenchError(f"the reference edge {index}, which the loop acts on first, has no phase error")
    error = float(errors[at[0]])
    if error >= 0:
        raise BenchError(f"the step at the reference edge {index} is {error * 1e12:.1f} ps: the feedback "
                         "should lead (a negative error)")
    return -error


RUNNING_TOL = 0.05         # the preset-phase run's ADC clock within 5 % of N times the reference


def preset_period(clk_edges, start, end):
    """The ADC clock's mean period (s) over [start, end] of a preset-phase run (the codes held at
    the preset, prop 1): an even number of whole periods (the switched capacitor's ripple repeats
    every two periods of the output), phase.frequency's checks (a missing or extra edge, edges that
    do not reach the window's ends, times that are not finite or do not increase) fail."""
    return 1 / phase.frequency(clk_edges, start, end)


def check_running(waves, vdd, since_s, name):
    """The ADC clock of a preset-phase run (the codes held at the preset) runs at N times the
    reference, within RUNNING_TOL, from since_s to the end: a stopped or latched ring fails here,
    where its divider's stray feedback edges could otherwise still place the reference
    (docs/failures/ripple-cold-ring-start.md). Returns the frequency."""
    t, v = phase.checked(waves["time"], waves["v(clk_adc)"])      # a garbled wave fails here
    above = v >= vdd / 2
    edges = phase.edges(t, v, vdd / 2) if np.any(~above[:-1] & above[1:]) else np.array([])
    edges = edges[edges >= since_s]
    if len(edges) < 3:
        raise BenchError(f"{name}: {len(edges)} ADC clock edges after {since_s * 1e9:.1f} ns: the ring does not run")
    f = (len(edges) - 1) / (edges[-1] - edges[0])
    if abs(f / F_TARGET_HZ - 1) > RUNNING_TOL:
        raise BenchError(f"{name}: the ADC clock runs at {f / 1e9:.4f} GHz after {since_s * 1e9:.1f} ns, not within "
                         f"{RUNNING_TOL * 100:.0f} % of {F_TARGET_HZ / 1e9:.1f} GHz: the preset does not hold the ring there")
    return f


def main():
    vdd = float(env("SIGNOFF_VDD"))
    band, fine, vctrl, vs, slope = calibrate()
    kdco_hz = F_TARGET_HZ ** 2 * slope        # |df/dcode| at 4 GHz
    act = first_act_edge(LOGIC["hold"])
    # The feedback edges that the preset start gives: the loop deck itself, its logic holding the
    # preset, its reference stopped after edge act - 1, so that the loop run repeats this start
    # exactly until its reference edge `act`.
    hold_run = loop_deck(band, fine, start_state(vctrl, vs), act, None, 255, T_PHASE_S,
                         f"oscsampclk preset phase, band {band} fine {fine}")
    held_start = run_ngspice(hold_run, "preset_phase", T_PHASE_S)
    check_running(held_start, vdd, FB_SETTLED_S, "the preset-phase run")
    # the DCO's period at the preset in the loop's own deck, for the record (the loop model takes the
    # DCO alone's: benches/pll.py loop)
    period = preset_period(phase.edges(held_start["time"], held_start["v(clk_adc)"], vdd / 2), PERIOD_FROM_S,
                           T_PHASE_S)
    fb_preset = phase.edges(held_start["time"], held_start["v(fb)"], vdd / 2)
    # The reference edge `act`, the first the loop acts on, STEP_PS after a feedback edge of that
    # start: the reference steps late, the feedback leads. (With the feedback lagging, a detector
    # edge left from the divider's start-up could pair each feedback edge with the next reference
    # edge: see docs/failures.) The edges before `act` keep their times; the period that ends at
    # `act` is stretched (0 up to a feedback period) to place it, so the feedback edge is the first
    # after FB_SETTLED_S whose edge `act` comes no earlier than the unstretched one.
    stretch, fb_edge = place_reference(fb_preset, act, STEP_PS * 1e-12)
    deck = loop_deck(band, fine, start_state(vctrl, vs), act, stretch, LOGIC["hold"], T_LOOP_S,
                     f"oscsampclk closed loop, N = {N_DIV}, reference phase step {STEP_PS} ps")
    waves = run_ngspice(deck, "loop", T_LOOP_S)

    t = waves["time"]
    ref_edges = phase.edges(t, waves["v(ref)"], vdd / 2)
    fb_edges = phase.edges(t, waves["v(fb)"], vdd / 2)
    if len(ref_edges) <= act:
        raise BenchError("the loop run holds fewer reference edges than the logic needs to act")
    repeat_ps = check_repeated_start(fb_preset, fb_edges, reference_edges(act, stretch, T_LOOP_S)[act]) * 1e12
    # compared from the edge the loop acts on first; the edges before it are the start-up's
    # (the reference edges from `act` on: the period before it is the stretched one)
    times, errors = phase.phase_errors(ref_edges[act:], fb_edges, end=t[-1], skip_before=ref_edges[act])
    step = measured_step(times, errors, ref_edges, act)
    lock = waves["v(lock)"]
    if np.any(waves["v(cal_fail)"] > vdd / 2):
        raise BenchError("the logic flagged a calibration failure in the loop run")
    lock_rises, lock_falls = flag_edges(t, lock, vdd / 2, True), flag_edges(t, lock, vdd / 2, False)
    try:
        settled = phase.settle_time(times, errors, WINDOW_PS * 1e-12)
    except phase.NotSettled as error:
        # a loop that does not settle is a measured outcome, not a failed simulation: its rows fail
        print(f"loop bench: {error}", file=sys.stderr)
        settled = None
    held = 0.0 if settled is None else phase.held_time(settled, t[-1], lock_rises, lock_falls, lock[-1] >= vdd / 2)
    start_held = t[-1] - held
    nan = float("nan")
    enough = held >= HELD_MIN_FOR_FIGURES_S
    static = phase.static_phase_error(times, errors, start_held, t[-1]) if enough else nan
    out_edges = phase.edges(t, waves["v(clk_adc)"], vdd / 2)
    ppm = phase.ratio_error_ppm(out_edges, ref_edges, N_DIV, start_held, t[-1]) if enough else nan

    # per-cycle record for the lock-transient plot
    # codes read 1 ns after each compared reference edge, once the logic's update (at the falling
    # edge 2 ns after it) ... read 2.5 ns after, once the update has settled
    code = sum((np.interp(times + CODE_READ_S, t, waves[f"v(fine{i}_drv)"]) > vdd / 2).astype(int) << i
               for i in range(FINE_BITS))
    prop = (np.interp(times + CODE_READ_S, t, waves["v(prop_drv)"]) > vdd / 2).astype(int)
    lk = (np.interp(times, t, lock) > vdd / 2).astype(int)
    with open(Path(env("SIGNOFF_DIR")) / "loop_cycles.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["time_ns", "phase_error_ps", "fine", "prop", "lock"])
        for row in zip(times * 1e9, errors * 1e12, code, prop, lk):
            out.writerow([f"{row[0]:.4f}", f"{row[1]:.3f}", int(row[2]), int(row[3]), int(row[4])])
    info = Path(env("SIGNOFF_DIR")) / "loop_preset.txt"
    info.write_text(f"corner {env('SIGNOFF_CORNER')}: band {band} fine {fine} rband {RBAND} vctrl {vctrl:.4f} V "
                    f"vs {vs:.4f} V kdco {kdco_hz / 1e6:.3f} MHz/LSB reference from {REF_START_S * 1e9:.1f} ns, "
                    f"its period before the first acting edge {act} stretched by {stretch * 1e12:.3f} ps (placed "
                    f"from the feedback edge at {fb_edge * 1e9:.4f} ns); feedback edges before that edge "
                    f"within {repeat_ps:.4f} ps of the preset-phase run's\n"
                    f"preset-phase run: ADC clock period {period * 1e12:.4f} ps at the preset (prop 1) from "
                    f"{PERIOD_FROM_S * 1e9:.0f} to {T_PHASE_S * 1e9:.0f} ns; preset runs: {slope * 1e12:.5f} ps a fine LSB\n")
    write_runs(Path(env("SIGNOFF_DIR")) / "loop_runs.txt")

    print(f"held_ns = {held * 1e9:.3f}")
    print(f"settle_ns = {settled * 1e9:.3f}" if settled is not None else "settle_ns = nan")
    print(f"step_ps = {step * 1e12:.3f}")
    print(f"window_ps = {WINDOW_PS:.3f}")
    print(f"static_phase_error_ps = {static * 1e12:.4f}")
    print(f"ratio_error_ppm = {ppm:.3f}")
    # the step response, for the model's agreement (benches/pll.py loop): from the edge the loop
    # acts on first to the first zero crossing of the phase error, and the largest excursion of a
    # feedback interval's frequency from N f_ref over the run
    zero_s = phase.first_zero_crossing(times, errors)
    peak_hz = phase.peak_frequency_excursion(fb_edges, N_DIV, F_REF_HZ, ref_edges[act], t[-1])
    return {"band": band, "fine": fine, "vctrl": vctrl, "vs": vs, "kdco_hz": kdco_hz, "step_ps": step * 1e12,
            "period_prop1_ps": period * 1e12, "tfine_ps": slope * 1e12,
            "zero_cross_ns": zero_s * 1e9, "peak_freq_mhz": peak_hz / 1e6, "act": act}


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
