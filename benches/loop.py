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
2. Preset phase. The loop deck itself, its logic holding the preset codes, from the preset start:
   the times of the feedback edges that this start gives. The loop run repeats the same start
   with another reference delay, so its feedback edges fall at those times until the loop closes.
3. Loop. The same deck with the logic closing the loop after the reference edge LOGIC["hold"];
   the reference (250 MHz, 30 ps edges, 200 ohm source) is placed so that this edge comes
   STEP_PS after the feedback edge of step 2 that it is compared with, so the loop starts from a
   reference phase step of STEP_PS, the feedback leading. The phase error at the detector's
   inputs is measured once a reference cycle; settling, holding, static phase error and ratio
   error follow benches/phase.py.

Prints (the specification's loop rows): held_ns settle_ns step_ps window_ps static_phase_error_ps
ratio_error_ppm. Exits non-zero when a simulation fails, stops short, or a measure finds nothing.
"""

import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import phase  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_REF_HZ = 250e6
T_REF_S = 1 / F_REF_HZ
N_DIV = 16
F_TARGET_HZ = N_DIV * F_REF_HZ
NSEL = {"nsel0": 0, "nsel1": 0, "nsel2": 0, "nsel3": 0}   # chain ratio 8, N = 16
STEP_PS = 130.0            # reference phase step the run starts with (the row asks for >= 100)
WINDOW_PS = 25.0           # lock window half-width (the row asks for <= 25)
T_CAL_S = 14e-9            # static-code runs: the FLL settles from the rough start by 8 ns (tt); the
                           # frequency is read over the second half
T_PHASE_S = 16e-9          # preset-phase run: long enough to hold a feedback edge after FB_SETTLED_S
T_LOOP_S = 450e-9          # loop run: the loop must settle by 200 ns to hold 250 ns (tt settled at
                           # 114 ns); the lock flag rises first two 32-cycle windows (256 ns) after
                           # the loop closes at 10 to 14 ns. The loop deck costs 2.9 to 5.6 s of
                           # one core a simulated ns (ss to ff), so the run is not much longer than
                           # the rows need
FB_SETTLED_S = 10e-9       # preset-phase run: the feedback edge that the reference is placed from
                           # is the first after this (at tt the feedback period was 3920 ps from
                           # 6.2 to 10.2 ns, 4001 ps after: the FLL still settling from the preset)
TMAX_CAL_S = 3e-12         # largest time step, preset runs (83 a cycle at 4 GHz; 4 ps and 5 ps stopped on
                           # "timestep too small" in ff preset runs, 3 ps and 2.5 ps ran through)
TMAX_LOOP_S = 3e-12        # largest time step, loop and preset-phase runs (it and the logic's events
                           # set the time points)
FINE_BITS, BAND_BITS = 8, 3
FINE_MAX = 2 ** FINE_BITS - 1
FINE_EDGE = 32             # keep the preset this far from either end of the fine range (the integral path
                           # then has 32 LSB, about 90 MHz, of room either way)
R_CODE_OHM = 1000          # source impedance of every code line (the logic's output driver)

# Design values of the DCO (cells/csw_bank.sp and cells/ring4.sp headers): where the typical
# corner puts 4 GHz, the ring's range band for it, and the two fine codes the preset measures.
BAND_GUESS = 2
RBAND = 1
FINE_A, FINE_B = 64, 192
CODES_PER_BAND = 176       # band step 29.5 fF over the fine LSB 0.168 fF (cells/csw_bank.sp)
PROP_LSB = 1.55            # the proportional unit in fine LSBs (4.4 MHz over 2.84 MHz at 4 GHz,
                           # cells/csw_bank.sp): the preset runs hold prop = 1, the locked loop
                           # dithers it about 1/2, so the fine code for lock is PROP_LSB/2 higher
# Loop filter. Gear 0 pulls the step in with 3 fine LSB of proportional step (with prop, 21 ps a
# cycle from one decision to the other) for 10 cycles, the integral step 12/64 LSB; gear 1 tracks
# with 1 LSB of proportional step besides prop and the integral step 12/64 LSB. These are the
# settings that the transistor loop's tt run settled with in 90 ns (phase then within -11 to
# +19 ps) while its bridge still gave the logic two clock edges a cycle (6/64 and 6/64 stepped
# twice a cycle, gear 0 for 20 edges): written here as the cycles that acted. A per-cycle model
# of the loop (bit-true to rtl/dlf.sv; 2.84 ps a cycle per fine LSB and 4.4 ps for prop, each
# +-20 %) set the first figures; the tt run with prop alone in gear 1 (kp1 = 0) settled at 106 ns
# but then wandered from -14 to +23 ps in runs of 6 to 14 equal decisions, and the kp1 step was
# added for that (rtl/dlf.sv). With the bridge mended the same settings settled tt at 114 ns
# (CI run). Before: integral steps of 2/64 and 3/64 (4/64 and 6/64 as they acted) left a preset
# error of one LSB to an integral path that needed 300 ns to take it back (tt settled at 310 ns in
# CI); a 230 ps pull-in wound the integral up and settled at 578 ns (docs/failures).
# Lock: two windows of 32 cycles in a row whose integral code spans at most 6 LSB and in which no
# run of equal decisions is longer than 20; loss of lock: a run longer than 31 cycles, 124 ns of
# one-sided error (the runs that the tt run above allowed: 40 and 62 edges of the doubled clock).
# Locked, the loop has been seen to hold one decision for 6 to 14 cycles with the phase inside
# the window (prop alone in gear 1), and for about 6 with kp1.
LOGIC = {"hold": 2, "kp0": 3, "kp1": 1, "ki0": 12, "ki1": 12, "gear0": 10, "run_max": 20, "run_lol": 31,
         "wander": 6}

ANALOG_PORTS = ("vdd vss ref fb sgn clk_adc en lp rband0 rband1 band0 band1 band2 "
                "fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop nsel0 nsel1 nsel2 nsel3")
CODE_PINS = ["en", "lp", "rband0", "rband1", "band0", "band1", "band2",
             *[f"fine{i}" for i in range(FINE_BITS)], "prop"]
# Nodes that the start state presets (hierarchical names inside the analog top).
NODE_VCTRL = "xdut.vctrl"
NODE_VS = "xdut.vs"


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


def codes_of(band, fine, prop=1, lp=0, rband=RBAND):
    levels = {"en": 1, "lp": lp, "prop": prop}
    levels |= {f"rband{i}": (rband >> i) & 1 for i in range(2)}
    levels |= {f"band{i}": (band >> i) & 1 for i in range(BAND_BITS)}
    levels |= {f"fine{i}": (fine >> i) & 1 for i in range(FINE_BITS)}
    return levels


def deck_head(title):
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
        "Vdd vdd 0 {vdd}",
        f"Xdut {ANALOG_PORTS} oscsampclk_analog".replace(" vss ", " 0 ", 1),
        *[f"R{pin} {pin}_drv {pin} {R_CODE_OHM}" for pin in CODE_PINS],
        *[f"Cw_{pin} {pin} 0 {{cwire}}" for pin in CODE_PINS],
        *[f"V{pin} {pin} 0 {{{'vdd' if level else 0}}}" for pin, level in NSEL.items()],
    ])


def start_state(vctrl, vs):
    """The preset start: control voltage and switched-capacitor node at their values for the
    preset code, the ring's phases in a static pattern; every other node starts at 0 V (uic)."""
    return [f".ic v({NODE_VCTRL})={vctrl:.5f} v({NODE_VS})={vs:.5f}"] + START_NODES


# Ring start state (cells/ring4.sp): one static pattern of the eight phases, so the ring starts
# oscillating at once instead of resting at its metastable point.
START_NODES = [".ic v(xdut.p0)=0 v(xdut.p1)={vdd} v(xdut.p2)=0 v(xdut.p3)={vdd} "
               "v(xdut.n0)={vdd} v(xdut.n1)=0 v(xdut.n2)={vdd} v(xdut.n3)=0"]


RUNS = []   # (deck, time points, wall seconds) of every ngspice run, for the record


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
    began = time.monotonic()
    path, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    path.write_text(deck.replace("@DATA@", str(data)))
    try:
        # no time-out of its own: each run is bound by its stop time, the bench by signoff's minutes
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"ngspice could not start on {path.name}: {error}")
    text = done.stdout + done.stderr
    log.write_text(text)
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
    RUNS.append((path.name, len(table), time.monotonic() - began))
    return waves


def control(vectors):
    # .save keeps only the vectors written out (by default ngspice keeps every node: 1.2 GB in a
    # 600 ns loop run)
    return "\n".join([f".save {' '.join(vectors)}",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
        f"wrdata @DATA@ {' '.join(vectors)}", "quit", ".endc", ".end", ""])


def calibrate_run(band, fine, name, start=None):
    """The analog top with its codes held, from the preset start (vctrl, vs) or a rough one."""
    vdd = float(env("SIGNOFF_VDD"))
    lines = [deck_head(f"oscsampclk preset run {name}: band {band} fine {fine}")]
    for pin, level in codes_of(band, fine).items():
        lines.append(f"V{pin}_drv {pin}_drv 0 {{{'vdd' if level else 0}}}")
    lines += ["Vref ref_src 0 0", "Rref ref_src ref 200"]
    lines += start_state(*(start or (0.5 * vdd, 0.2 * vdd)))
    lines.append(f".tran 1p {T_CAL_S} 0 {TMAX_CAL_S} uic")
    lines.append(control(["v(xdut.p0)", "v(fb)", f"v({NODE_VCTRL})", f"v({NODE_VS})"]))
    waves = run_ngspice("\n".join(lines), name, T_CAL_S)
    t = waves["time"]
    late = t > T_CAL_S / 2
    rises = phase.edges(t, waves["v(xdut.p0)"], vdd / 2)
    f = phase.frequency(rises, T_CAL_S / 2, T_CAL_S)
    fb_rises = phase.edges(t, waves["v(fb)"], vdd / 2)   # the divider must run in a preset run too
    return {"f": f, "vctrl": float(np.mean(waves[f"v({NODE_VCTRL})"][late])),
            "vs": float(np.mean(waves[f"v({NODE_VS})"][late])), "fb": fb_rises}


def calibrate():
    band = BAND_GUESS
    for attempt in range(4):
        a = calibrate_run(band, FINE_A, f"preset_b{band}_f{FINE_A}")
        b = calibrate_run(band, FINE_B, f"preset_b{band}_f{FINE_B}", (a["vctrl"], a["vs"]))
        code, slope = phase.code_for_frequency(FINE_A, a["f"], FINE_B, b["f"], F_TARGET_HZ)
        if FINE_EDGE <= code <= FINE_MAX - FINE_EDGE:
            fine = int(round(code + PROP_LSB / 2))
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


def loop_deck(band, fine, start, delay, hold, stop_s, title):
    """The whole analog top with the logic co-simulated, preset to band and fine; the logic holds
    the preset for hold reference cycles after its reset, then closes the loop."""
    vdd = float(env("SIGNOFF_VDD"))
    args = [f"+{key}={value}" for key, value in (LOGIC | {"hold": hold, "band": band, "fine": fine, "rband": RBAND, "lp": 0}).items()]
    vvp = ROOT / "build/cosim/oscsampclk_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: make cosim builds it")
    link = Path(env("SIGNOFF_DIR")) / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    digital = [f"d{pin}" for pin in ("en", "lp", "rband0", "rband1", "band0", "band1", "band2",
                                       *[f"fine{i}" for i in range(FINE_BITS)], "prop", "lock", "lol")]
    analog = [f"{name[1:]}_drv" if name[1:] in CODE_PINS else name[1:] for name in digital]
    lines = [deck_head(title)]
    lines += [f"Vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} 30p 30p {T_REF_S / 2 - 30e-12:.6e} {T_REF_S:.6e})",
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
              "Aclk [ref rst_src sgn] [dclk drst dsgn] tobits",
              f"Alogic [dclk drst dsgn] [{' '.join(digital)}] logic",
              f"Alevels [{' '.join(digital)}] [{' '.join(analog)}] tolevels",
              "Rlock lock 0 1meg", "Rlol lol 0 1meg"]
    lines += start
    lines.append(f".tran 1p {stop_s} 0 {TMAX_LOOP_S} uic")
    probes = ["v(ref)", "v(fb)", "v(clk_adc)", "v(lock)", "v(prop_drv)", *[f"v(fine{i}_drv)" for i in range(FINE_BITS)],
              f"v({NODE_VCTRL})"]
    lines.append(control(probes))
    return "\n".join(lines)


def flag_edges(t, flag, level, rising):
    """The lock flag's rises (or falls); a flag that never moves that way has none."""
    try:
        return list(phase.edges(t, flag, level, rising))
    except phase.MeasureError:
        return []


def main():
    vdd = float(env("SIGNOFF_VDD"))
    band, fine, vctrl, vs, slope = calibrate()
    kdco_hz = F_TARGET_HZ ** 2 * slope        # |df/dcode| at 4 GHz
    # The feedback edges that the preset start gives: the loop deck itself, its logic holding the
    # preset, so that the loop run repeats this start exactly until the loop closes.
    hold_run = loop_deck(band, fine, start_state(vctrl, vs), 2e-9, 255, T_PHASE_S,
                         f"oscsampclk preset phase, band {band} fine {fine}")
    held_start = run_ngspice(hold_run, "preset_phase", T_PHASE_S)
    fb = phase.edges(held_start["time"], held_start["v(fb)"], vdd / 2)
    fb = fb[fb > FB_SETTLED_S]
    if len(fb) == 0:
        raise BenchError(f"no feedback edge after {FB_SETTLED_S * 1e9:.0f} ns in the preset-phase run")
    # The reference edge LOGIC["hold"], the last before the loop closes, STEP_PS after that
    # feedback edge: the reference steps late, the feedback leads. (With the feedback lagging, a
    # detector edge left from the divider's start-up could pair each feedback edge with the next
    # reference edge: see docs/failures.) The first reference edge comes at 2 ns or later, after
    # the logic's reset and the divider's start-up edges.
    delay = fb[0] + STEP_PS * 1e-12 - LOGIC["hold"] * T_REF_S
    while delay < 2e-9:
        delay += T_REF_S
    deck = loop_deck(band, fine, start_state(vctrl, vs), delay, LOGIC["hold"], T_LOOP_S,
                     f"oscsampclk closed loop, N = {N_DIV}, reference phase step {STEP_PS} ps")
    waves = run_ngspice(deck, "loop", T_LOOP_S)

    t = waves["time"]
    ref_edges = phase.edges(t, waves["v(ref)"], vdd / 2)
    fb_edges = phase.edges(t, waves["v(fb)"], vdd / 2)
    times, errors = phase.phase_errors(ref_edges, fb_edges)
    # the step the loop starts from: the phase error at the last reference edge before the logic
    # closes the loop (it holds the preset for LOGIC["hold"] edges after its reset)
    before = times <= ref_edges[LOGIC["hold"]] + 1e-12
    if not before.any():
        raise BenchError("no phase error was measured before the loop closed")
    step = abs(float(errors[before][-1]))
    lock = waves["v(lock)"]
    lock_rises, lock_falls = flag_edges(t, lock, vdd / 2, True), flag_edges(t, lock, vdd / 2, False)
    try:
        settled = phase.settle_time(times, errors, WINDOW_PS * 1e-12)
    except phase.MeasureError as error:
        # a loop that does not settle is a measured outcome, not a failed simulation: its rows fail
        print(f"loop bench: {error}", file=sys.stderr)
        settled = None
    held = 0.0 if settled is None else phase.held_time(settled, t[-1], lock_rises, lock_falls, lock[-1] > vdd / 2)
    start_held = t[-1] - held
    nan = float("nan")
    static = phase.static_phase_error(times, errors, start_held, t[-1]) if held > 0 else nan
    out_edges = phase.edges(t, waves["v(clk_adc)"], vdd / 2)
    ppm = phase.ratio_error_ppm(out_edges, ref_edges, N_DIV, start_held, t[-1]) if held > 0 else nan

    # per-cycle record for the lock-transient plot
    # codes read 1 ns after each reference edge, once the logic's update has settled
    code = sum((np.interp(times + 1e-9, t, waves[f"v(fine{i}_drv)"]) > vdd / 2).astype(int) << i for i in range(FINE_BITS))
    prop = (np.interp(times + 1e-9, t, waves["v(prop_drv)"]) > vdd / 2).astype(int)
    lk = (np.interp(times, t, lock) > vdd / 2).astype(int)
    with open(Path(env("SIGNOFF_DIR")) / "loop_cycles.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["time_ns", "phase_error_ps", "fine", "prop", "lock"])
        for row in zip(times * 1e9, errors * 1e12, code, prop, lk):
            out.writerow([f"{row[0]:.4f}", f"{row[1]:.3f}", int(row[2]), int(row[3]), int(row[4])])
    info = Path(env("SIGNOFF_DIR")) / "loop_preset.txt"
    info.write_text(f"corner {env('SIGNOFF_CORNER')}: band {band} fine {fine} rband {RBAND} vctrl {vctrl:.4f} V "
                    f"vs {vs:.4f} V kdco {kdco_hz / 1e6:.3f} MHz/LSB reference delay {delay * 1e9:.4f} ns\n")
    with open(Path(env("SIGNOFF_DIR")) / "loop_runs.txt", "w") as handle:
        handle.write("deck time_points wall_s (one ngspice run a line, one thread each)\n")
        for row in RUNS:
            handle.write(f"{row[0]} {row[1]} {row[2]:.1f}\n")

    print(f"held_ns = {held * 1e9:.3f}")
    print(f"settle_ns = {settled * 1e9:.3f}" if settled is not None else "settle_ns = nan")
    print(f"step_ps = {step * 1e12:.3f}")
    print(f"window_ps = {WINDOW_PS:.3f}")
    print(f"static_phase_error_ps = {static * 1e12:.4f}")
    print(f"ratio_error_ppm = {ppm:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
