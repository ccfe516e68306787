#!/usr/bin/env python3
"""Benches model and loop, one script: the blocks of oscsampclk measured at this corner through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the loop model (model/loop.py) on those figures.
As `model`: every block, the noise budget (model/budget.py), the loop model and the lock time with
the real logic (tb/lock_time.sv in Icarus). As `loop`: the whole transistor loop with the logic
co-simulated (benches/loop.py), the DCO at the loop's preset, and the loop model on the same
reference step: model_error_pct (main_loop).

Usage: python3 benches/pll.py model | loop   (signoff runs it once a corner, in $SIGNOFF_DIR)

Decks (templates beside this script, filled here):
  pll_dco.sp        per bias mode, 10 ns (low-noise) or 13 ns (low-power): three copies of the DCO
                    from one start at the preset code for 4 GHz (band, fine F from this corner's
                    committed model/params/<corner>.txt, or the design's presets before it exists):
                    a (F, prop 0) with every block on its own supply, b (F, prop 1), c (F + 32,
                    prop 0). Frequency at two fine codes, the prop unit, the FLL's step response
                    (c - a), every block's supply current, the FLL's VR, Vsw and detector current.
  pll_ring_isf.sp   the ring alone, vctrl held at the value of the low-noise run, two copies from
                    one start, one kicked 20 times by 4 aC at node p1 (17 ns): the impulse
                    sensitivity.
  pll_ring_noise.sp the ring's eight nodes held at two instants of the cycle of the unkicked ring:
                    .noise of each node's current, 16 bias points over the cycle.
Then: the logic's power from a Yosys count of the flip-flops and gates of rtl/ with a stated
energy and activity (logic_power_w), the budget and the loop model in both modes (on this run's
FLL bias, ring ISF and noise, and supply currents; the DCO's gains t0, tfine, tprop at the preset
band and the FLL's bandwidth from the committed params, the tuning and fll benches': this run's own
readings of the gains go to param_drift), the lock time from tb/lock_time.sv with the
corner's params file, the params file against this run's figures, and the noise self-adjustment's
rule in the loop model (a stretch row).
Power: every block's mean supply current in the low-noise and low-power runs (copy a, 6 to 10 or
8.5 to 13 ns, 4 GHz) times vdd, plus the logic's estimate.

Prints (the specification's model rows): jitter_lownoise_ps jitter_lowpower_ps bw_lownoise_mhz
bw_lowpower_mhz lock_us power_lownoise_mw power_lowpower_mw param_drift_pct adjust_dev_pct. The
jitters and the bandwidths are estimates of the model (the transistor runs are noiseless).
Exits non-zero when a simulation fails, stops short, or a measure finds nothing, or when the
corner's params file or tb/lock_time.sv is missing.
"""

import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

_trapz = getattr(np, "trapezoid", None) or np.trapz   # NumPy 2 renamed trapz

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import budget, loop  # noqa: E402

HERE = Path(__file__).resolve().parent
F_TARGET_HZ = 4e9
# The DCO runs, by mode: from the nominal start the FLL first pulls vctrl 35 mV (lp0) or 11 mV
# (lp1) down while the ring and the switched capacitor start, then settles; the period is within
# 0.05 % by 5 ns in the low-noise mode (tt, ff) and drifts by 0.1 to 0.3 % up to 13 ns in the
# low-power mode, whose FLL is slower to recover (at ff a 13 ns run read the prop step with the
# wrong sign). The periods and the code steps are read from T_MEAS_S on; T_FIT_S bounds the
# divider-delay reading.
T_DCO_S = {0: 10e-9, 1: 18e-9}
T_MEAS_S = {0: 5e-9, 1: 10e-9}
T_FIT_S = {0: 2e-9, 1: 4e-9}
TMAX_DCO_S = 3e-12         # largest step (TOOLS: 3 ps ran through the analog top at every corner)
DF_LSB = 32                # fine step of copy c: 0.56 % of f, within the FLL's linear range
NOMINAL_VCTRL_V = 0.37     # the design's operating point at 4 GHz (cells/dco.sp header), one start
NOMINAL_VS_V = {0: 0.135, 1: 0.160}   # for every corner, by mode: the FLL settles from it
RBAND = 1
KICK_NODE = "p1_k"
KICKS = 20
KICK_Q_C = 4e-18           # 4 aC: ~0.5 % of a node's swing charge (~1 fF x 0.7 V)
KICK_WIDTH_S = 2e-12
KICK_EVERY_S = 0.75e-9     # 3 cycles at 4 GHz between kicks: the shift is read 2.3 cycles after each
KICK_START_S = 2e-9        # the rings settle from their static start first
TMAX_ISF_S = 2e-12
SNAPSHOT_PHASES = (0.0, 1 / 16)   # instants (cycles after a p1 rising edge) of the noise bias points
NOISE_SWEEP = "dec 5 1e4 1e10"
F_WHITE_HZ = 1e9           # the white part of a node's noise: its density at 1 GHz

LOGIC_FF_ENERGY_J = 1.0e-15   # per flip-flop and reference cycle: clock and internal energy
LOGIC_GATE_ENERGY_J = 0.3e-15  # per gate toggle
LOGIC_ACTIVITY = 0.1           # toggles per gate and cycle
# Both energies are of the order of the kit's DFFHQNx1 and NAND2x1 internal power at 0.7 V with a
# few fF of load (ASAP7 Liberty, typical corner, read by eye, not parsed); the activity is a
# stated guess for a locked loop whose codes dither by one step. The logic's power is tens of uW,
# three decades below the analog blocks': the figure's error does not matter to the power rows.

# The design's 4 GHz presets (cells/dco.sp header: tt band 2 fine 600, ss band 1 fine 536, ff band 3
# fine 859), used only when the corner's params file is not there yet.
FALLBACK_PRESET = {"tt": (2, 600), "ss": (1, 536), "ff": (3, 859)}

RUNS = []
STARTED = []    # every ngspice this bench started: ended by their own handles if the bench fails


def stop_started():
    for proc in STARTED:
        if proc.poll() is None:
            proc.terminate()
            try:
                proc.wait(timeout=10)
            except subprocess.TimeoutExpired:
                proc.kill()


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


def workdir():
    return Path(env("SIGNOFF_DIR"))


def fill(template_name, fields):
    text = (HERE / template_name).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = [f for f in re.findall(r"@[A-Z0-9_]+@", text) if f != "@DATA@"]
    if left:
        raise BenchError(f"{template_name}: fields not filled: {sorted(set(left))}")
    return text


def start_deck(name, text):
    folder = workdir()
    path, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    path.write_text(text.replace("@DATA@", str(data)))
    handle = open(log, "w")
    proc = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, text=True)
    STARTED.append(proc)
    return {"name": name, "proc": proc, "log": log, "data": data, "path": path, "began": time.monotonic(), "handle": handle}


def finish_deck(job, stop_s=None, wrdata=True):
    job["proc"].wait()
    job["handle"].close()
    text = job["log"].read_text()
    wall = time.monotonic() - job["began"]
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|singular matrix|no such vector|Timestep too small", line)]
    if job["proc"].returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {job['path'].name} (exit {job['proc'].returncode}): {bad[:2]}; see {job['log']}")
    if not wrdata:
        RUNS.append((job["name"], 0, wall))
        return text
    if not job["data"].exists():
        raise BenchError(f"ngspice wrote no data for {job['path'].name}; see {job['log']}")
    names = job["data"].read_text().split("\n", 1)[0].split()
    table = np.loadtxt(job["data"], skiprows=1)
    if table.ndim != 2 or len(table) < 10:
        raise BenchError(f"{job['data'].name} holds too few rows")
    t = table[:, 0]
    keep = np.concatenate([[True], np.diff(t) > 0])
    waves = {key.lower(): table[keep, i] for i, key in enumerate(names)}
    if stop_s is not None and waves["time"][-1] < stop_s * 0.999:
        raise BenchError(f"{job['path'].name} stopped at {waves['time'][-1]:.4g} s of {stop_s:.4g} s; see {job['log']}")
    RUNS.append((job["name"], len(t), wall))
    return waves


def rising_edges(t, v, level):
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    if len(idx) == 0:
        raise BenchError("no rising edge found")
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def header_fields():
    return {"HEADER": env("SIGNOFF_HEADER"), "NETLIST": env("SIGNOFF_NETLIST")}


# ------------------------------------------------------------------------------------------------
# The DCO, one deck a mode
CODE_PINS = ["band0", "band1", "band2", *[f"fine{i}" for i in range(loop.FINE_W)], "prop"]


def code_lines(copy, band, fine, prop):
    levels = {f"band{i}": (band >> i) & 1 for i in range(3)}
    levels |= {f"fine{i}": (fine >> i) & 1 for i in range(loop.FINE_W)}
    levels["prop"] = prop
    levels |= {"rb0": RBAND & 1, "rb1": (RBAND >> 1) & 1}
    lines = []
    for pin, level in levels.items():
        lines.append(f"V{pin}_{copy}_drv {pin}_{copy}_drv 0 {{{'vdd' if level else 0}}}")
        lines.append(f"R{pin}_{copy} {pin}_{copy}_drv {pin}_{copy} 1000")
        lines.append(f"Cw_{pin}_{copy} {pin}_{copy} 0 {{cwire}}")
    return lines


def wires(copy, nets):
    return [f"Cw_{n}_{copy} {n}_{copy} 0 {{cwire}}" for n in nets]


def dco_deck(lp, band, fine):
    codes = lambda c: " ".join(f"{p}_{c}" for p in CODE_PINS)   # noqa: E731
    wires_a = code_lines("a", band, fine, 0) + wires("a", ["vs", "vctrl", "phi", "phib", "fb", "f1", "f2", "f3",
                                                           "m1", "m2", "clk"]) + ["Cw_sgn sgn 0 {cwire}",
                                                                                  "Cw_sgnb sgnb 0 {cwire}",
                                                                                  "Cw_ref ref 0 {cwire}"]
    bc = []
    for copy, f_code, prop in (("b", fine, 1), ("c", fine + DF_LSB, 0)):
        bc += [f"Xbias_{copy} vdd 0 en lp vr_{copy} vsw_{copy} vgp_{copy} vgn_{copy} bias_r",
               f"Xdet_{copy} vdd 0 en lp vgp_{copy} vgn_{copy} vs_{copy} vctrl_{copy} freq_det",
               f"Xcsw_{copy} vdd 0 vs_{copy} phi_{copy} phib_{copy} lp {codes(copy)} csw_bank",
               f"Xring_{copy} vdd 0 en vctrl_{copy} rb0_{copy} rb1_{copy} p0_{copy} p1_{copy} p2_{copy} p3_{copy} "
               f"n0_{copy} n1_{copy} n2_{copy} n3_{copy} ring4",
               f"Xd2_{copy} vdd 0 p0_{copy} phi_{copy} phib_{copy} tspc_div2",
               # the chain's first cell, q's load (its modulus input low: it divides by 2)
               f"Xc0_{copy} vdd 0 phi_{copy} 0 0 0 f1_{copy} fb_{copy} div23_cell",
               f"Xbuf_{copy} vdd 0 n0_{copy} clk_{copy} clk_buf",
               f"Cadc_{copy} clk_{copy} 0 20f"]
        bc += code_lines(copy, band, f_code, prop) + wires(copy, ["vs", "vctrl", "phi", "phib", "fb", "f1", "clk",
                                                                  "vr", "vsw", "vgp", "vgn"])
    ic = []
    for copy in "abc":
        ic.append(f".ic v(vctrl_{copy})={NOMINAL_VCTRL_V} v(vs_{copy})={NOMINAL_VS_V[lp]} "
                  f"v(p0_{copy})=0 v(p1_{copy})={{vdd}} v(p2_{copy})=0 v(p3_{copy})={{vdd}} "
                  f"v(n0_{copy})={{vdd}} v(n1_{copy})=0 v(n2_{copy})={{vdd}} v(n3_{copy})=0")
    save = ["v(p0_a)", "v(p0_b)", "v(p0_c)", "v(fb_a)", "v(vctrl_a)", "v(vs_a)", "v(xdet_a.sp)", "v(p1_a)",
            *[f"i(vdd_{b})" for b in ("bias", "det", "csw", "ring", "div", "buf", "pfd")]]
    fields = header_fields() | {
        "LP_LEVEL": "{vdd}" if lp else "0", "CODES_A": codes("a"), "WIRES_A": "\n".join(wires_a),
        "COPIES_BC": "\n".join(bc), "IC": "\n".join(ic), "TSTOP": f"{T_DCO_S[lp]:.4g}", "TMAX": f"{TMAX_DCO_S:.4g}",
        "SAVE": " ".join(save)}
    return fill("pll_dco.sp", fields)


def block_periods(edges, t_from):
    """Periods averaged over blocks of 4 (the switched capacitor's ripple repeats every 2 periods
    of fout, 4 in the low-power mode): (block mid times, block mean periods)."""
    e = edges[edges >= t_from]
    n = (len(e) - 1) // 4
    if n < 2:
        raise BenchError(f"too few edges after {t_from * 1e9:.1f} ns to read a period")
    starts = e[0:4 * n:4]
    ends = e[4:4 * n + 1:4]
    return (starts + ends) / 2, (ends - starts) / 4


def fit_slope(d):
    """The slope of d(n) against n by least squares, and its standard error from the residuals:
    the settled period difference of two copies from their accumulated edge-time difference."""
    d = np.asarray(d, dtype=float)
    n = np.arange(len(d), dtype=float)
    if len(d) < 4:
        raise BenchError("fewer than 4 points for a slope")
    coef = np.polyfit(n, d, 1)
    res = d - np.polyval(coef, n)
    se = math.sqrt(float(np.sum(res ** 2)) / (len(d) - 2) / float(np.sum((n - n.mean()) ** 2)))
    return float(coef[0]), se


def analyse_dco(waves, lp, band, fine, vdd):
    t = waves["time"]
    edges = {c: rising_edges(t, waves[f"v(p0_{c})"], vdd / 2) for c in "abc"}
    late = {c: block_periods(edges[c], T_MEAS_S[lp]) for c in "abc"}
    # The code steps, from the copies' accumulated edge-time differences in the reading window
    # (edge n of copy b or c less edge n of copy a): their slope is the settled period difference.
    # A slope over ~20-30 edges resolves the prop step (~1e-4 of the period) where the per-period
    # differences scatter by as much as the step itself at ff (the time step's noise).
    n = min(len(edges[c]) for c in "abc")
    ea = edges["a"][:n]
    keep = ea >= T_MEAS_S[lp]
    if keep.sum() < 12:
        raise BenchError(f"lp{lp}: fewer than 12 edges after {T_MEAS_S[lp] * 1e9:.1f} ns")
    amp_c, _ = fit_slope((edges["c"][:n] - ea)[keep])
    amp_b, prop_se = fit_slope((edges["b"][:n] - ea)[keep])
    p_a = float(np.mean(late["a"][1]))
    tfine = amp_c / DF_LSB * 1e12
    tprop = amp_b * 1e12
    if not tfine > 0:
        raise BenchError(f"lp{lp}: the fine step is not positive ({tfine:.4g} ps a code)")
    # a prop step not clear of zero (3 standard errors) cannot feed the loop model: recorded here,
    # judged in main_model once the figures are written
    resolved = bool(amp_b > 3 * prop_se)
    window = t >= T_MEAS_S[lp]
    tw = t[window]
    cur = {}
    for b in ("bias", "det", "csw", "ring", "div", "buf", "pfd"):
        i = -waves[f"i(vdd_{b})"][window]
        cur[b] = float(_trapz(i, tw) / (tw[-1] - tw[0]))
    mean = lambda v: float(_trapz(waves[v][window], tw) / (tw[-1] - tw[0]))  # noqa: E731
    p_a_ps = p_a * 1e12
    # the divider's delay: each fb rising edge after the latest p0 rising edge before it
    fb = rising_edges(t, waves["v(fb_a)"], vdd / 2)
    fb = fb[fb >= T_FIT_S[lp]]
    if len(fb) < 1:
        raise BenchError(f"lp{lp}: no fb edge after {T_FIT_S[lp] * 1e9:.1f} ns")
    delays = [f - edges["a"][edges["a"] < f][-1] for f in fb]
    halves = late["a"][1]
    drift = (np.mean(halves[len(halves) // 2:]) - np.mean(halves[:len(halves) // 2])) / p_a
    return {"f_hz": 1 / p_a, "period_ps": p_a_ps, "t0_ps": p_a_ps - fine * tfine, "tfine_ps": tfine,
            "tprop_ps": tprop, "step_df_ps": amp_c * 1e12,
            "prop_mhz": tprop / p_a_ps * (1 / p_a) / 1e6, "fine_mhz": tfine / p_a_ps * (1 / p_a) / 1e6,
            "currents_a": cur, "i_det_a": cur["det"], "vctrl_v": mean("v(vctrl_a)"), "vsw_v": mean("v(vs_a)"),
            "vr_v": vdd - mean("v(xdet_a.sp)"), "settle_drift": float(drift),
            "div_delay_ps": float(np.mean(delays)) * 1e12, "tprop_se_ps": prop_se * 1e12,
            "tprop_resolved": resolved}


# ------------------------------------------------------------------------------------------------
# The ring: kicks and noise
def isf_deck(vctrl, f_guess_hz):
    pwl = ["0 0"]
    times = []
    for j in range(KICKS):
        # spread the kicks' phases over the cycle: each a 1/KICKS of a period later in its cycle
        t0 = KICK_START_S + j * KICK_EVERY_S + (j / KICKS) / f_guess_hz
        times.append(t0)
        peak = 2 * KICK_Q_C / KICK_WIDTH_S
        pwl += [f"{t0:.6e} 0", f"{t0 + KICK_WIDTH_S / 2:.6e} {peak:.6e}", f"{t0 + KICK_WIDTH_S:.6e} 0"]
    stop = KICK_START_S + KICKS * KICK_EVERY_S + 1.5 / f_guess_hz
    save = ["v(p0_r)", "v(p0_k)", *[f"v({n}_r)" for n in ("p1", "p2", "p3", "n0", "n1", "n2", "n3")]]
    fields = header_fields() | {"KICK_NODE": KICK_NODE, "KICK_AC": f"{KICK_Q_C * 1e18:.1f}", "KICK_WIDTH": f"{KICK_WIDTH_S:.1e}",
                                "KICK_EVERY": f"{KICK_EVERY_S:.2e}", "VCTRL": f"{vctrl:.5f}",
                                "RB0": "{vdd}" if RBAND & 1 else "0", "RB1": "{vdd}" if RBAND & 2 else "0",
                                "KICK_PWL": " ".join(pwl), "TSTOP": f"{stop:.5e}", "TMAX": f"{TMAX_ISF_S:.3g}",
                                "SAVE": " ".join(save)}
    return fill("pll_ring_isf.sp", fields), times, stop


def analyse_isf(waves, kick_times, vdd):
    t = waves["time"]
    er = rising_edges(t, waves["v(p0_r)"], vdd / 2)
    ek = rising_edges(t, waves["v(p0_k)"], vdd / 2)
    n = min(len(er), len(ek))
    er, ek = er[:n], ek[:n]
    if np.max(np.abs(ek - er)) > 0.2 / (1 / np.median(np.diff(er))):
        raise BenchError("the kicked ring's edges drifted from the reference ring's by more than 0.2 period")
    period = float(np.median(np.diff(er[er > KICK_START_S - 1e-9])))
    # p1's rising edges of the reference ring: the kicks' phases are read against them
    e_p1 = rising_edges(t, waves["v(p1_r)"], vdd / 2)
    shift = ek - er                                   # later edges of the kicked ring: positive
    theta, h = [], []
    for j, tk in enumerate(kick_times):
        before = np.nonzero(er < tk - 0.2 * period)[0]
        after = np.nonzero(er > tk + 2.3 * period)[0]
        if len(before) == 0 or len(after) == 0:
            raise BenchError(f"kick {j} at {tk * 1e9:.3f} ns has no edge before or 2.3 periods after it")
        dt = shift[after[0]] - shift[before[-1]]
        last = e_p1[e_p1 <= tk]
        if len(last) == 0:
            raise BenchError(f"kick {j}: no p1 edge before it")
        theta.append(((tk + KICK_WIDTH_S / 2 - last[-1]) / period) % 1.0)
        # the edge moves later (dt > 0) for charge that delays it; the ISF in s/C
        h.append(dt / KICK_Q_C)
    # every node's delay after p1 (cycles), from the reference ring's rising edges
    ref_edge = e_p1[e_p1 > KICK_START_S][0]
    delays = {}
    for node in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"):
        en = rising_edges(t, waves[f"v({node}_r)"], vdd / 2)
        en = en[en >= ref_edge - 1e-15]
        delays[node] = float(((en[0] - ref_edge) / period) % 1.0)
    # the node voltages at the noise snapshots (instants after a p1 rising edge of the reference ring)
    snaps = []
    for phase in SNAPSHOT_PHASES:
        ts = ref_edge + phase * period
        snaps.append({node: float(np.interp(ts, t, waves[f"v({node}_r)"]))
                      for node in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")})
    return {"f0_hz": 1 / period, "isf_theta": theta, "isf_s_per_c": h, "delays": delays, "snapshots": snaps}


def noise_deck(vctrl, snapshots):
    loop_lines = []
    for s, snap in enumerate(snapshots):
        for node, v in snap.items():
            loop_lines.append(f"alter V{node} dc = {v:.6f}")
        for node in snap:
            loop_lines.append(f"noise v(h{node}) Vctrl {NOISE_SWEEP}")
            loop_lines.append("setplot previous")      # the spectrum (the current plot is the integral)
            loop_lines.append(f"wrdata @DATA@_{s}_{node} onoise_spectrum")
            loop_lines.append("destroy all")
    fields = header_fields() | {"VCTRL": f"{vctrl:.5f}", "RB0": "{vdd}" if RBAND & 1 else "0",
                                "RB1": "{vdd}" if RBAND & 2 else "0", "SNAPSHOTS": len(snapshots),
                                "LOOP": "\n".join(loop_lines)}
    return fill("pll_ring_noise.sp", fields)


def analyse_noise(data_stem, isf):
    nodes = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
    theta, white, flicker, freqs = [], [], [], None
    for s, phase in enumerate(SNAPSHOT_PHASES):
        for node in nodes:
            path = Path(f"{data_stem}_{s}_{node}")
            if not path.exists():
                raise BenchError(f"no noise data {path.name}")
            table = np.loadtxt(path, skiprows=1)
            f, dens = table[:, 0], table[:, 1]
            if freqs is None:
                freqs = f
            if len(f) != len(freqs) or not np.all(np.isfinite(dens)) or np.any(dens <= 0):
                raise BenchError(f"noise data {path.name} is garbled")
            s_i = dens ** 2                      # A^2/Hz, one-sided (1-ohm transresistance)
            w = float(np.interp(math.log(F_WHITE_HZ), np.log(f), s_i))
            theta.append((phase - isf["delays"][node]) % 1.0)
            white.append(w)
            flicker.append(np.clip(s_i - w, 0, None).tolist())
    return {"noise_theta": theta, "noise_white": white, "noise_flicker": flicker, "noise_f": freqs.tolist()}


# ------------------------------------------------------------------------------------------------
def logic_power_w():
    """The logic's power: flip-flops and gates from a generic Yosys synthesis of rtl/ (no Liberty:
    a count, not a mapping), LOGIC_FF_ENERGY_J a flip-flop and cycle, LOGIC_GATE_ENERGY_J a gate
    toggle at LOGIC_ACTIVITY, at the 250 MHz reference. Returns (W, flip-flops, gates)."""
    files = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no rtl/*.sv to count")
    stat = workdir() / "logic_stat.txt"
    stat.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(files)} --top oscsampclk_ctrl; synth -flatten -top oscsampclk_ctrl; "
              f"tee -o {stat} stat")
    began = time.monotonic()
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR="/tmp"), cwd=workdir(), timeout=300)
    RUNS.append(("yosys count of rtl/", 0, time.monotonic() - began))
    if done.returncode != 0 or not stat.exists():
        raise BenchError(f"yosys failed on rtl/: {(done.stdout + done.stderr)[-300:]}")
    counts = {name: int(n) for n, name in re.findall(r"^\s*(\d+)\s+(\$_\w+_)\s*$", stat.read_text(), flags=re.M)}
    ffs = sum(n for name, n in counts.items() if "DFF" in name or "DLATCH" in name)
    gates = sum(n for name, n in counts.items() if not ("DFF" in name or "DLATCH" in name))
    if ffs == 0:
        raise BenchError(f"yosys's count of rtl/ holds no flip-flop (see {stat.name})")
    f_ref = loop.F_REF_HZ
    return ffs * LOGIC_FF_ENERGY_J * f_ref + gates * LOGIC_GATE_ENERGY_J * LOGIC_ACTIVITY * f_ref, ffs, gates


# ------------------------------------------------------------------------------------------------
def params_path(corner):
    return ROOT / "model/params" / f"{corner}.txt"


def preset_from_params(params, lp=0):
    """The band and fine code for 4 GHz from the committed params: the band whose code lies
    furthest inside the fine range."""
    best = None
    for band in range(loop.BANDS):
        t0, tf = params[f"t0_ps_lp{lp}_band{band}"], params[f"tfine_ps_lp{lp}_band{band}"]
        code = (1e12 / F_TARGET_HZ - t0) / tf
        margin = min(code, loop.FINE_MAX - DF_LSB - code)
        if best is None or margin > best[0]:
            best = (margin, band, int(round(code)))
    if best[0] < 0:
        raise BenchError("no band of the committed params holds 4 GHz within the fine range")
    return best[1], best[2]


def measure_blocks(corner=None):
    """Every block at this corner: the DCO in both modes (frequency at two fine codes, prop unit,
    FLL step, supply currents, VR, Vsw, detector current, the divider's delay), the ring's ISF and
    noise. Returns the figures as a JSON-able dict (main_model writes it to model_figures.json)."""
    corner = corner or env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    temp_c = float(env("SIGNOFF_TEMP"))
    p = params_path(corner)
    if p.exists():
        params = loop.read_params(p)
        band, fine = preset_from_params(params)
        preset_from = str(p.relative_to(ROOT))
    else:
        # no committed params yet (the first run, which the generator needs): the design's presets
        band, fine = FALLBACK_PRESET[corner]
        params = None
        preset_from = "the design's presets (cells/dco.sp header): no committed params file"
        print(f"model bench: {p.relative_to(ROOT)} is missing; measuring at {preset_from}", file=sys.stderr)
    jobs = [start_deck(f"dco_lp{lp}", dco_deck(lp, band, fine)) for lp in (0, 1)]
    dco = {}
    for lp, job in zip((0, 1), jobs):
        dco[lp] = analyse_dco(finish_deck(job, T_DCO_S[lp]), lp, band, fine, vdd)
    text, kicks, stop = isf_deck(dco[0]["vctrl_v"], dco[0]["f_hz"])
    isf = analyse_isf(finish_deck(start_deck("ring_isf", text), stop), kicks, vdd)
    njob = start_deck("ring_noise", noise_deck(dco[0]["vctrl_v"], isf["snapshots"]))
    finish_deck(njob, wrdata=False)
    noise = analyse_noise(str(njob["data"]), isf)
    figures = {"corner": corner, "temp_c": temp_c, "temp_k": temp_c + 273.15, "vdd": vdd, "band": band,
               "fine": fine, "preset_from": preset_from,
               "pfd_offset_ps": params["pfd_offset_ps"] if params else 0.0,
               "pfd_meta_ps": params["pfd_meta_ps"] if params else 0.0,
               "ring": {"f0_hz": isf["f0_hz"], "isf_theta": isf["isf_theta"], "isf_s_per_c": isf["isf_s_per_c"],
                        "node_delays": list(isf["delays"].values()), **noise}}
    for lp in (0, 1):
        figures[f"lp{lp}"] = dco[lp]
        # The FLL's lag in the loop model and its filtering in the budget: the fll bench's closed-loop
        # bandwidth through the committed params. (A first-order fit of this bench's c - a step on
        # top of the start-up read 111 / 50 MHz at tt where the fll bench's step from a settled
        # state gave 203 / 225 MHz: the start-up swamps it, so this bench does not measure it.)
        # Without a params file there is none, and the budget does not run (main_model).
        dco[lp]["fll_bw_hz"] = params[f"fll_bw_hz_lp{lp}"] if params else None
        dco[lp]["fll_bw_from"] = preset_from if params else None
        dco[lp]["jitter_ref_ps"] = math.sqrt(budget.fll_coeff(dco[lp]["i_det_a"], dco[lp]["vsw_v"], dco[lp]["vr_v"],
                                                              temp_c + 273.15) / loop.F_REF_HZ) * 1e12
    figures["div_delay_ps"] = dco[0]["div_delay_ps"]
    return figures


def budget_figures(figures, prop_mhz=None):
    """The budget and the loop model in both modes on the measured figures (with prop_mhz: the prop
    unit of the low-noise mode set to it, the low-power mode's scaled by the measured ratio: what
    the recommended prop unit would give)."""
    out = {}
    figures = json.loads(json.dumps(figures)) if prop_mhz else figures
    if prop_mhz:
        ratio = figures["lp1"]["tprop_ps"] / figures["lp0"]["tprop_ps"]
        figures["lp0"]["tprop_ps"] = loop.prop_ps_for_mhz(prop_mhz)
        figures["lp1"]["tprop_ps"] = loop.prop_ps_for_mhz(prop_mhz) * ratio
    for mode, lp in budget.MODES.items():
        res = budget.budget_for_mode(mode, figures)
        figures[f"lp{lp}"]["jitter_ref_ps"] = res["per_cycle_wander_s"] * 1e12
        model = loop.LoopModel.from_figures(figures, lp)
        e = loop.locked_run(model)
        bw, sigma, g = loop.bandwidth_from_series(model, e)
        out[mode] = {"jitter_linear_ps": res["jitter_total_s"] * 1e12, "jitter_series_ps": loop.series_jitter(e) * 1e12,
                     "bw_series_mhz": bw / 1e6, "bw_linear_mhz": res["f_u_hz"] / 1e6, "sigma_series_ps": sigma * 1e12,
                     "sigma_linear_ps": res["sigma_s"] * 1e12, "g_series": g, "g_linear": res["g"],
                     "by_source_ps": {k: v * 1e12 for k, v in res["jitter_s"].items()},
                     "jitter_ref_ps": figures[f"lp{lp}"]["jitter_ref_ps"]}
    return out


def param_drift_pct(params, figures):
    """The largest relative difference (%) between the committed params and this run's figures, in
    both modes: the period at the preset band and code; the period step over the DF_LSB codes of
    copy c (DF_LSB tfine in the params); the DCO's wander a reference cycle; and the divider's
    delay. The prop step is listed but not compared: this bench's reading of it moved by 20 to 25 %
    between two tt runs of the same decks (0.0484 and 0.0390 ps, default reltol; the tuning bench
    reads it at reltol 1e-4: docs/failures/model-prop-step-ff.md). The FLL's bandwidth is not
    compared: this bench takes it from the params. Returns (largest %, rows of (name, params,
    this run, %, compared))."""
    rows = []
    band, fine = figures["band"], figures["fine"]
    for lp in (0, 1):
        fig = figures[f"lp{lp}"]
        p_model = params[f"t0_ps_lp{lp}_band{band}"] + fine * params[f"tfine_ps_lp{lp}_band{band}"]
        rows.append((f"period lp{lp}", p_model, fig["period_ps"], True))
        rows.append((f"{DF_LSB}-code step lp{lp}", DF_LSB * params[f"tfine_ps_lp{lp}_band{band}"], DF_LSB * fig["tfine_ps"], True))
        rows.append((f"tprop lp{lp}", params[f"tprop_ps_lp{lp}"], fig["tprop_ps"], False))
        rows.append((f"jitter_ref lp{lp}", params[f"jitter_ref_ps_lp{lp}"], fig["jitter_ref_ps"], True))
    rows.append(("div_delay", params["div_delay_ps"], figures["div_delay_ps"], True))
    table = [(name, a, b, 100 * abs(a - b) / abs(b), used) for name, a, b, used in rows]
    return max(r[3] for r in table if r[4]), table


def lock_time_us(corner):
    """tb/lock_time.sv with the real logic at this corner's params file, in Icarus."""
    tb = ROOT / "tb/lock_time.sv"
    if not tb.exists():
        raise BenchError("tb/lock_time.sv is missing: the lock time is measured with the real logic and "
                         "the real-number models, and there is no stand-in")
    # the order of tb/lock_time.sv's header: the package, the models, the logic, the bench
    rnm = [ROOT / "model/rnm" / name for name in ("rnm_pkg.sv", "dco_rnm.sv", "div_rnm.sv", "pfd_rnm.sv")]
    missing = [str(p.relative_to(ROOT)) for p in rnm if not p.exists()]
    if missing:
        raise BenchError(f"{', '.join(missing)} missing: tb/lock_time.sv needs the real-number models")
    sources = [str(p) for p in rnm] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(tb)]
    vvp = workdir() / "lock_time.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on tb/lock_time.sv: {(done.stdout + done.stderr)[-600:]}")
    began = time.monotonic()
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path(corner)}", "+seed=1"], capture_output=True,
                         text=True, cwd=workdir(), timeout=600)
    text = run.stdout + run.stderr
    (workdir() / "lock_time.log").write_text(text)
    RUNS.append(("lock_time (Icarus)", 0, time.monotonic() - began))
    if run.returncode != 0 or re.search(r"(?i)\bfatal\b|\berror\b", text):
        raise BenchError(f"tb/lock_time.sv failed (see lock_time.log): {text[-400:]}")
    values = re.findall(r"^\s*lock_us\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", text, flags=re.M)
    if len(values) != 1:
        raise BenchError(f"tb/lock_time.sv printed {len(values)} lock_us lines (see lock_time.log)")
    return float(values[0])


def model_error_pct(transistor_zero_ns, transistor_peak_mhz, step_ps, band, fine_preset, dco_figures,
                    gains, lp=0, params=None):
    """For the loop bench: the model on the same reference step as the transistor loop (the step,
    the preset codes, the measured DCO figures of this run, the loop's gains: a model.loop.Gains),
    against the transistor loop's time to the first zero crossing of the phase error (ns) and
    peak frequency excursion (MHz). Returns (largest relative difference %, model zero ns, model
    peak MHz). dco_figures is measure_blocks()'s output."""
    model = loop.LoopModel.from_figures(dco_figures, lp, gains)
    if params is not None:
        model.offset_ps, model.meta_ps = params["pfd_offset_ps"], params["pfd_meta_ps"]
    model.band = band
    res = loop.step_response(model, step_ps, fine_preset)
    if res["zero_cross_ns"] is None:
        raise BenchError("the model's phase error never crosses zero after the step")
    err = max(abs(res["zero_cross_ns"] - transistor_zero_ns) / transistor_zero_ns,
              abs(res["peak_freq_mhz"] - transistor_peak_mhz) / transistor_peak_mhz) * 100
    return err, res["zero_cross_ns"], res["peak_freq_mhz"]


# The noise self-adjustment's settings: rtl/regs.sv's reset values (NOISE_SET 144, NOISE_CFG hysteresis
# 8, lag 0 = the window's mean run length, confirm 6 windows in a row before a step; BOOST run_boost
# 80, boost_gear 2).
NOISE_SET, NOISE_HYS, NOISE_LAG = 144, 8, 0
NOISE_CONFIRM = loop.NoiseAdjust.CONFIRM      # the model keeps the one copy of the reset value
RUN_BOOST, BOOST_GEAR = 80, 2
# The closed run: 2^17 cycles (0.52 ms), the held jitter read over the second half, 2^16 cycles =
# 256 windows, which series_jitter's 8192-cycle segments at half overlap tile exactly (15 of
# them). In 2^17 cycles the rule that stepped on one window (confirm 1) stepped spuriously 2 to 16
# times (model/params, tt, ss, ff, seeds 3 to 6): a shorter run (the earlier 40000 cycles) saw one
# step or none by chance. With the confirmation of 6 windows the run shows whether a step comes.
ADJUST_CYCLES = 2 ** 17
ADJUST_SEED = 3


def adjust_dev_pct(figures, jitter="series", boost=True, cycles=ADJUST_CYCLES, confirm=NOISE_CONFIRM):
    """The jitter that the noise self-adjustment holds against the jitter its setpoint stands for,
    in % (an estimate of the model; the specification's stretch row).
    The setpoint's jitter: the model's own count-to-jitter map (loop.count_map) in each mode, the
    loop with the DCO's wander scaled by loop.MAP_FACTORS and the counting rule held open; the
    jitter at which the mean count equals NOISE_SET (loop.sigma_at_count, linear between the two
    map points around it). A map whose count does not rise with the jitter in either mode, or that
    does not reach the setpoint, fails (ValueError): no figure. (eq. (47) of the paper, Section
    IV-B, maps only counts below N_BASE / 2, and the setpoint is 144 of 256.)
    The held jitter: over the second half of a run with the rule of rtl/noise_adjust.sv closed
    from lp 0, the DCO's figures following lp (loop.run_self_adjust; boost: with the logic's boost
    on a long run, RUN_BOOST and BOOST_GEAR; confirm: the windows in a row before a step, 1 for the
    rule of the attempts before the fourth), against the setpoint's jitter in the mode held most
    of that half. jitter = "series": both read as the output's integrated jitter over 100 kHz to
    100 MHz (loop.series_jitter, the specification's jitter); "sigma": both as the rms error at the
    detector about its threshold. docs/failures/self-adjust-setpoint-map.md gives the attempts:
    jitter "sigma", no boost, 40000 cycles and confirm 1 was the second; the third had confirm 1;
    the defaults are the fourth.
    Cost: the maps 2 x 6 x 18391 cycles (~3 s of one core), the closed run `cycles` (2^17: ~2 s)."""
    if jitter not in ("series", "sigma"):
        raise ValueError(f"jitter {jitter!r} is neither 'series' nor 'sigma'")
    key = "series_ps" if jitter == "series" else "sigma_ps"
    began = time.monotonic()
    models = [loop.LoopModel.from_figures(figures, lp) for lp in (0, 1)]
    maps = {lp: loop.count_map(models[lp], NOISE_LAG) for lp in (0, 1)}
    setpoint = {lp: loop.sigma_at_count([(p[key], p["count"]) for p in maps[lp]], NOISE_SET) for lp in (0, 1)}
    fine = models[0].preset_for()
    es, lps, counts, boosts = loop.run_self_adjust(models, fine, NOISE_SET, NOISE_HYS, NOISE_LAG, cycles=cycles,
                                                   seed=ADJUST_SEED, lp0=0, run_boost=RUN_BOOST if boost else None,
                                                   boost_gear=BOOST_GEAR, confirm=confirm)
    half = cycles // 2
    held_lp = int(round(np.mean(lps[half:])))
    if jitter == "series":
        held = loop.series_jitter(es[half:]) * 1e12
    else:
        held = float(np.sqrt(np.mean((es[half:] + models[held_lp].offset_ps) ** 2)))
    target = setpoint[held_lp]
    # the held mode's map point at the budget's estimate (factor 1): the jitter it holds without a step
    steady = [p[key] for p in maps[held_lp] if p["factor"] == 1.0]
    figures["self_adjust"] = {
        "jitter": jitter, "boost": boost, "cycles": cycles, "confirm": confirm, "held_lp": held_lp,
        "mode_steps": int(np.sum(np.diff(lps) != 0)), "mode_steps_second_half": int(np.sum(np.diff(lps[half:]) != 0)),
        "lp1_share_second_half": float(np.mean(lps[half:])), "boosts": len(boosts),
        "max_abs_error_second_half_ps": float(np.max(np.abs(es[half:] + models[held_lp].offset_ps))),
        "held_ps": held, "setpoint_ps": target, "setpoint_by_lp_ps": {f"lp{lp}": setpoint[lp] for lp in (0, 1)},
        "held_mode_at_estimate_pct": 100 * (steady[0] - target) / target if steady else None,
        "count_map": {f"lp{lp}": maps[lp] for lp in (0, 1)},
        "counts": [c[1] for c in counts[-10:]], "lags": [c[2] for c in counts[-10:]]}
    map_cycles = sum(loop.MAP_SETTLE + loop.NoiseAdjust.LAGS + loop.NoiseAdjust.N_BASE * loop.MAP_WINDOWS
                     for _ in loop.MAP_FACTORS) * 2
    RUNS.append(("self_adjust (loop model, Python)", map_cycles + cycles, time.monotonic() - began))
    return 100 * (held - target) / target


def main_model():
    corner = env("SIGNOFF_CORNER")
    figures = measure_blocks(corner)
    logic_w, ffs, gates = logic_power_w()
    figures["logic"] = {"power_w": logic_w, "flip_flops": ffs, "gates": gates}
    if not params_path(corner).exists():
        (workdir() / "model_figures.json").write_text(json.dumps(figures, indent=1))
        raise BenchError(f"{params_path(corner).relative_to(ROOT)} is missing: this run's block figures are in "
                         f"model_figures.json for model/make_params.py; the budget (the FLL's bandwidth), the "
                         f"lock time and the params' drift need the committed file")
    bad = [lp for lp in (0, 1) if not figures[f"lp{lp}"]["tprop_resolved"]]
    if bad:
        # the loop model runs on the params' prop step; this reading only enters param_drift
        print("model bench: " + "; ".join(f"lp{lp}: the prop step read {figures[f'lp{lp}']['tprop_ps']:.4f} ps, not "
                                          f"clear of zero (standard error {figures[f'lp{lp}']['tprop_se_ps']:.4f} ps)"
                                          for lp in bad), file=sys.stderr)
    params = loop.read_params(params_path(corner))
    # The loop model's DCO gains are the params' (the tuning bench's, read at reltol 1e-4 from the
    # band's two ends): this bench's own readings of them are compared in param_drift. At ff the
    # default tolerance of these three-copy decks read the prop step at 0.019 / 0.024 ps where the
    # tuning bench read 0.047 / 0.042 ps (docs/failures/model-prop-step-ff.md).
    loop_figs = json.loads(json.dumps(figures))
    band = figures["band"]
    for lp in (0, 1):
        loop_figs[f"lp{lp}"]["tprop_ps"] = params[f"tprop_ps_lp{lp}"]
        loop_figs[f"lp{lp}"]["tfine_ps"] = params[f"tfine_ps_lp{lp}_band{band}"]
        loop_figs[f"lp{lp}"]["t0_ps"] = params[f"t0_ps_lp{lp}_band{band}"]
    res = budget_figures(loop_figs)
    figures["model"] = res
    figures["model_with_design_prop"] = {"prop_mhz": loop.DESIGN_PROP_MHZ,
                                         **budget_figures(loop_figs, loop.DESIGN_PROP_MHZ)}
    for lp in (0, 1):
        figures[f"lp{lp}"]["jitter_ref_ps"] = loop_figs[f"lp{lp}"]["jitter_ref_ps"]
    figures["loop_figures"] = {f"lp{lp}": {k: loop_figs[f"lp{lp}"][k] for k in ("tprop_ps", "tfine_ps", "t0_ps")}
                               for lp in (0, 1)}
    drift, table = param_drift_pct(params, figures)
    figures["param_drift"] = table
    vdd = figures["vdd"]
    power = {lp: vdd * sum(figures[f"lp{lp}"]["currents_a"].values()) + logic_w for lp in (0, 1)}
    (workdir() / "model_figures.json").write_text(json.dumps(figures, indent=1))
    lock_us = lock_time_us(corner)
    print(f"jitter_lownoise_ps = {res['lownoise']['jitter_linear_ps']:.4f}")
    print(f"jitter_lowpower_ps = {res['lowpower']['jitter_linear_ps']:.4f}")
    print(f"bw_lownoise_mhz = {res['lownoise']['bw_series_mhz']:.4f}")
    print(f"bw_lowpower_mhz = {res['lowpower']['bw_series_mhz']:.4f}")
    print(f"lock_us = {lock_us:.4f}")
    print(f"power_lownoise_mw = {power[0] * 1e3:.4f}")
    print(f"power_lowpower_mw = {power[1] * 1e3:.4f}")
    print(f"param_drift_pct = {drift:.4f}")
    try:
        print(f"adjust_dev_pct = {adjust_dev_pct(loop_figs):.4f}")
        figures["self_adjust"] = loop_figs["self_adjust"]
    except (BenchError, ValueError) as error:
        print(f"model bench: adjust_dev_pct not printed: {error}", file=sys.stderr)
    (workdir() / "model_figures.json").write_text(json.dumps(figures, indent=1))


def write_runs():
    """model_runs.txt: every simulation's one-core seconds (each ngspice and Icarus run uses one)."""
    if not os.environ.get("SIGNOFF_DIR"):
        return
    with open(workdir() / "model_runs.txt", "w") as handle:
        handle.write("run time_points wall_s (one run a line, one thread each)\n")
        for row in RUNS:
            handle.write(f"{row[0]} {row[1]} {row[2]:.1f}\n")
        handle.write(f"one-core seconds {sum(r[2] for r in RUNS):.1f}\n")


def load_loop_bench():
    """benches/loop.py, the transistor loop (a module of its own name beside model/loop.py)."""
    spec = importlib.util.spec_from_file_location("loop_bench", HERE / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main_loop():
    """Bench loop: the whole transistor loop at this corner (benches/loop.py: the preset from the
    DCO at two fine codes, the preset phase, the closed loop with the logic co-simulated; it prints
    the loop rows), then the DCO alone at the loop's preset band and code in the low-noise mode (the
    fine step and the period at this corner, measured here), then the loop model on the same
    reference step with the loop's own settings, against the transistor loop's time to the first
    zero crossing of the phase error and its peak frequency excursion: model_error_pct. The prop
    unit, the FLL's bandwidth and the detector's offset come from this corner's committed
    model/params file (this bench's two-copy reading of the prop step is not reliable, and the fll
    bench measures the FLL: docs/failures/model-prop-step-ff.md), as in the model bench."""
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    p = params_path(corner)
    if not p.exists():
        raise BenchError(f"{p.relative_to(ROOT)} is missing: the model on the loop's step needs the committed params")
    params = loop.read_params(p)
    bench = load_loop_bench()
    try:
        res = bench.main()
    except (bench.BenchError, bench.phase.MeasureError) as error:
        raise BenchError(f"the transistor loop: {error}")
    finally:
        RUNS.extend(bench.RUNS)   # the transistor loop's ngspice runs, for model_runs.txt
    band, fine = res["band"], res["fine"]
    dco = analyse_dco(finish_deck(start_deck("dco_lp0", dco_deck(0, band, fine)), T_DCO_S[0]), 0, band, fine, vdd)
    dco["tprop_ps"] = params["tprop_ps_lp0"]
    dco["fll_bw_hz"] = params["fll_bw_hz_lp0"]
    figures = {"band": band, "lp0": dco, "pfd_offset_ps": params["pfd_offset_ps"],
               "pfd_meta_ps": params["pfd_meta_ps"]}
    s = bench.LOGIC
    gains = loop.Gains(kp0=s["kp0"], kp1=s["kp1"], ki0=s["ki0"], ki1=s["ki1"], gear_flips=s["gear_flips"],
                       gear0_cycles=s["gear0"], dsm_en=s["dsm"])
    err, zero_ns, peak_mhz = model_error_pct(res["zero_cross_ns"], res["peak_freq_mhz"], res["step_ps"], band, fine,
                                             figures, gains, lp=0, params=params)
    (workdir() / "loop_model.txt").write_text(
        f"transistors: first zero crossing {res['zero_cross_ns']:.3f} ns, peak excursion {res['peak_freq_mhz']:.3f} MHz\n"
        f"model:       first zero crossing {zero_ns:.3f} ns, peak excursion {peak_mhz:.3f} MHz\n"
        f"step {res['step_ps']:.2f} ps, band {band} fine {fine}, DCO {dco['period_ps']:.3f} ps at the preset, "
        f"{dco['tfine_ps']:.5f} ps a fine LSB; prop {dco['tprop_ps']:.5f} ps and FLL {dco['fll_bw_hz'] / 1e6:.1f} MHz "
        f"from {p.relative_to(ROOT)}\n")
    print(f"model_error_pct = {err:.3f}")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "loop"):
        print("usage: pll.py model | loop", file=sys.stderr)
        return 2
    try:
        try:
            main_model() if argv[0] == "model" else main_loop()
        finally:
            stop_started()
            write_runs()
    except (BenchError, loop.ParamsError, budget.BudgetError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"{argv[0]} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
