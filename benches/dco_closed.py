"""The DCO with its FLL closed, on transistors: the deck and the runs that the pushing, fll and
carry benches share.

The deck is benches/dco_closed.sp: bias_r, freq_det, csw_bank and ring5 connected as cells/dco.sp
connects them, each on its own supply ammeter, loaded as in the top (tspc_div2 on p0 making
phi/phib, the divider's three div23_cell after it, clk_buf on n0 and p0 into 20 fF). This module fills its fields (the
corner's header and cells, the code levels, the start state, the code sources for the deck's number
of steps, the saved vectors) and writes its .control section: one or more transient runs in one
ngspice process, each after its own alterparam lines.

Code sources. A deck of N steps (N >= 1) has a PWL source a code pin, at level l0_PIN from the
start and lJ_PIN from t_sJ on (J = 1..N, 20 ps edges), and upd's source, low until t_s1 and
toggled at every t_sJ, as the logic toggles upd with every code update (codes_field); a step time
past the run's end (T_NEVER_S and on) never comes. The fll bench steps once (N = 1), the pushing
bench holds its code (N = 1, the step past the run), the carry bench steps 24 times. Before, the
template held five levels at four fixed step times; a one-step deck is the same circuit with the
same edges within any run of these benches (its three unused step times lay past every run).

Codes. Csw is counted in fine LSBs: code = band * BAND_STEP_LSB + fine. The FLL sets
fout = 2 VR / (Vsw R0 Csw), so the period is linear in the code; the design's line
(cells/csw_bank.sp: LSB 0.70 fF, 0.0175 % of the period at 4 GHz; band step 472 fF, 674 LSB;
4 GHz at band 2 fine 600 at tt) scaled by the corner's rfac * cfac predicts the code of a
frequency, and the runs measure where it really lies.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_measure as dm  # noqa: E402
from bench_common import BenchError, env  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "dco_closed.sp"

FINE_BITS, BAND_BITS = 10, 3
FINE_MAX = 2 ** FINE_BITS - 1
# design values of the Csw bank (cells/csw_bank.sp header), for predictions only
BAND_STEP_LSB = 674          # band step 472 fF over the fine LSB 0.70 fF
FINE_SHARE = 1.75e-4         # period added by one fine LSB, as a share of the period at 4 GHz
CODE_4GHZ_TT = 2 * BAND_STEP_LSB + 600   # band 2 fine 600 gives 4 GHz at tt (cells/dco.sp)
FINE_EDGE = 48               # a preset keeps this many LSB from either end of the fine range
RBAND = 1                    # the ring's range band used everywhere (cells/ring5.sp: the default)
# start state at 4 GHz, tt (cells/dco.sp): the FLL's capacitors; the low-power mode's vs is higher
START_VCTRL = 0.371
START_VS = {0: 0.134, 1: 0.160}
# The start state over temperature and process (start_state), from the tuning bench's readings:
# vctrl (sampled at the ring's edges) at 4 GHz was 0.3875, 0.373, 0.347 V at tt -40, 25, 105 C,
# 21 mV higher at ss and 9.5 mV lower at ff; vs sits 2.4 mV above the replica's Vsw, which the
# bias cell's own operating point at this corner and temperature gives (Vsw 0.099 V at ss -40 C
# against 0.132 V at tt 25 C: the tuning bench). A start 40 mV from the operating point (the fixed
# tt values at ss -40 C) starts the ring about half off in frequency.
VCTRL_4G_TT_V = ((-40.0, 0.3875), (25.0, 0.373), (105.0, 0.347))
VCTRL_PROCESS_V = {"tt": 0.0, "ss": 0.021, "ff": -0.0095}
VS_ABOVE_VSW_V = 0.0024
VCTRL_START_RANGE_V = (0.25, 0.50)
# A code estimate that falls off the end of the lowest or highest band by at most this many LSB
# (about 3.5 % of the period at 5 GHz) is placed at the end of the fine range that leaves room for
# the step (FINE_EDGE); the run measures where it lies and the bench corrects on its own slope. At
# ss -40 C, where the highest band at fine 0 reaches only about 5.17 GHz, the line through the 4 and
# 3 GHz points put 5 GHz at code 26, inside band 0 but off its usable fine range.
END_REACH_LSB = 200
T_EDGE_S = 20e-12            # edges of the code lines (the logic's driver)
TMAX_S = 3e-12               # largest time step (83 a cycle at 4 GHz; the loop bench's decks
                             # stopped on "timestep too small" at 4 and 5 ps in ff runs)
CODE_PINS = ["en", "lp", "rband0", "rband1", *[f"band{i}" for i in range(BAND_BITS)],
             *[f"fine{i}" for i in range(FINE_BITS)], "prop"]
# csw_bank's latched code bits (the gates of its bit switches): the word that the bank holds
LATCHED = [f"v(xcsw.qfine{i})" for i in range(FINE_BITS)] + ["v(xcsw.qprop)"]
VECTORS = ["v(p0)", "v(vctrl)", "v(vs)", "i(vi_bias)", "i(vi_det)", "i(vi_csw)", "i(vi_ring)",
           "i(vi_div2)", "i(vi_div23)", "i(vi_buf)", *LATCHED]
# block name in the records -> ammeter vector
BLOCKS = {"bias_r": "i(vi_bias)", "freq_det": "i(vi_det)", "csw_bank": "i(vi_csw)", "ring5": "i(vi_ring)",
          "tspc_div2": "i(vi_div2)", "div23_cell": "i(vi_div23)", "clk_buf": "i(vi_buf)"}


def split_code(code, reach=END_REACH_LSB):
    """(band, fine) of a code in LSBs, the band chosen so that fine lies nearest mid-range. A code
    off the end of the lowest or highest band's usable fine range (FINE_EDGE from either end) by
    at most reach LSB is placed at that end; farther off, it is refused."""
    band = int(round((code - (FINE_MAX + 1) / 2) / BAND_STEP_LSB))
    band = min(max(band, 0), 2 ** BAND_BITS - 1)
    fine = int(round(code - band * BAND_STEP_LSB))
    low, high = FINE_EDGE, FINE_MAX - FINE_EDGE
    if not low - reach <= fine <= high + reach:
        raise BenchError(f"code {code:.0f} LSB lies outside the bands' fine ranges")
    return band, min(max(fine, low), high)


def start_vctrl(process, temp_c):
    """vctrl at 4 GHz for this process and temperature (the tuning bench's readings), clipped to
    the detector's range."""
    temps, volts = zip(*VCTRL_4G_TT_V)
    v = float(np.polyval(np.polyfit(temps, volts, 2), temp_c)) + VCTRL_PROCESS_V.get(process, 0.0)
    return min(max(v, VCTRL_START_RANGE_V[0]), VCTRL_START_RANGE_V[1])


def bias_vsw(name="bias_op"):
    """Vsw of the replica (bias_r alone, a DC operating point at this corner's header) in both
    modes, {lp: volts}."""
    folder = Path(env("SIGNOFF_DIR"))
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    vdd = float(env("SIGNOFF_VDD"))
    path.write_text("\n".join([
        "* bias_r operating point in both modes, for the start state", f'.include "{env("SIGNOFF_HEADER")}"',
        f'.include "{env("SIGNOFF_NETLIST")}"', "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vlp lp 0 0",
        "X1 vdd 0 en lp vr vsw vgp vgn bias_r", ".control", "op", "print v(vsw)", f"alter vlp dc = {vdd}", "op",
        "print v(vsw)", ".endc", ".end", ""]))
    try:
        done = spice_run.ngspice(path, log, "2 operating points", cwd=folder)
    except spice_run.RunError as error:
        raise BenchError(f"the bias operating point failed: {error}")
    RUNS.append((path.name, 2, 0, done.wall_s, done.cpu_s))
    values = re.findall(r"(?m)^v\(vsw\) = (\S+)", done.stdout)
    if done.returncode != 0 or len(values) != 2:
        raise BenchError(f"the bias operating point failed; see {log}")
    vsw = {0: float(values[0]), 1: float(values[1])}
    if not all(0.02 < v < 0.4 for v in vsw.values()):
        raise BenchError(f"the replica's Vsw reads {vsw}: not an operating point of this cell")
    return vsw


def start_state(process, temp_c, vsw):
    """{"vctrl": volts, "vs": {lp: volts}}: the 4 GHz start state at this corner and temperature."""
    return {"vctrl": start_vctrl(process, temp_c), "vs": {lp: v + VS_ABOVE_VSW_V for lp, v in vsw.items()}}


def predicted_code(f_hz, rfac, cfac):
    """The design's code for f_hz at a corner: the tt line of period against code, scaled by
    rfac * cfac (fout = 2 / (Rsw Csw))."""
    t4 = 1 / 4e9
    return CODE_4GHZ_TT + ((1 / f_hz) / (rfac * cfac * t4) - 1) / FINE_SHARE


def levels(band, fine, prop=1, lp=0, rband=RBAND):
    """Level (0 or 1) of every code pin."""
    if not (0 <= band < 2 ** BAND_BITS and 0 <= fine <= FINE_MAX and prop in (0, 1) and lp in (0, 1)):
        raise BenchError(f"no such code: band {band} fine {fine} prop {prop} lp {lp}")
    out = {"en": 1, "lp": lp, "prop": prop}
    out |= {f"rband{i}": (rband >> i) & 1 for i in range(2)}
    out |= {f"band{i}": (band >> i) & 1 for i in range(BAND_BITS)}
    out |= {f"fine{i}": (fine >> i) & 1 for i in range(FINE_BITS)}
    return out


T_NEVER_S = 1.0               # a step time past any run's end


def step_key(j):
    """The template's time of step j (1..N): the code lines take level j from it on."""
    return f"t_s{j}"


def level_key(j, pin):
    """The template's level of pin after j steps (0..N)."""
    return f"l{j}_{pin}"


def code_params(codes, times=(), steps=None):
    """{param: value} for a sequence of codes (levels of every pin) in a deck of `steps` steps (at
    least one; by default one, or as many as times): the first code held from the start and each
    next one from its time on; the last code holds the remaining levels, whose step times lie past
    the run's end (T_NEVER_S, 2 T_NEVER_S, ..)."""
    codes, times = list(codes), list(times)
    steps = max(len(times), 1) if steps is None else steps
    if not isinstance(steps, int) or steps < 1 or not 1 <= len(codes) <= steps + 1 or len(times) != len(codes) - 1:
        raise BenchError(f"one to {steps} + 1 codes in a deck of {steps} steps, and one step time fewer")
    if any(b - a <= 2 * T_EDGE_S for a, b in zip(times, times[1:])) or any(t <= 0 for t in times) \
            or any(t >= T_NEVER_S for t in times):
        raise BenchError(f"step times must be positive, below {T_NEVER_S:g} s and increase by more than two edges: {times}")
    for code in codes:
        if set(code) != set(CODE_PINS) or any(code[pin] not in (0, 1) for pin in CODE_PINS):
            raise BenchError("every code pin needs a level, 0 or 1, in every code")
    padded = codes + [codes[-1]] * (steps + 1 - len(codes))
    out = {}
    for j, code in enumerate(padded):
        out |= {level_key(j, pin): code[pin] for pin in CODE_PINS}
    spare = [T_NEVER_S * (k + 1) for k in range(steps - len(times))]
    out |= {step_key(j + 1): f"{value:.9g}" for j, value in enumerate(times + spare)}
    return out


def steps_of(values):
    """The number of steps N of a deck's parameters (its step times t_s1 .. t_sN), 0 if none."""
    found = sorted(int(m) for m in re.findall(r"\bt_s(\d+)\b", " ".join(values)))
    if found != list(range(1, len(found) + 1)):
        raise BenchError(f"step times t_s{found} are not t_s1 .. t_sN")
    return len(found)


def params(codes, times=(), sup=1.0, vctrl=START_VCTRL, vs=START_VS[0], steps=None):
    """The .param lines: supply share, start state, edge time, and the code sequence (code_params)."""
    values = code_params(codes, times, steps)
    n = steps_of(values)
    lines = [f".param sup={sup:.6g} t_edge={T_EDGE_S:.3g} ic_vctrl={vctrl:.5f} ic_vs={vs:.5f}",
             ".param " + " ".join(f"{step_key(j)}={values[step_key(j)]}" for j in range(1, n + 1))]
    lines += [".param " + " ".join(f"{level_key(j, pin)}={values[level_key(j, pin)]}" for j in range(n + 1))
              for pin in CODE_PINS]
    return "\n".join(lines)


def codes_field(steps):
    """The template's CODES field for a deck of `steps` steps: a PWL source a code pin, level
    l0_PIN from the start and lJ_PIN from t_sJ on (20 ps edges, t_edge), and upd's source, low
    until t_s1 and toggled at every step time."""
    if not isinstance(steps, int) or steps < 1:
        raise BenchError(f"a deck of {steps} steps")
    lines = []
    for pin in CODE_PINS:
        first = f"V{pin}_drv {pin}_drv 0 pwl(0 {{vdd*{level_key(0, pin)}}}"
        parts = [f"{{{step_key(j)}}} {{vdd*{level_key(j - 1, pin)}}} {{{step_key(j)}+t_edge}} {{vdd*{level_key(j, pin)}}}"
                 for j in range(1, steps + 1)]
        lines.append(first + " " + parts[0] + ("" if steps > 1 else ")"))
        lines += [f"+ {part}" + (")" if j == steps else "") for j, part in enumerate(parts[1:], start=2)]
    upd = ["0", "{vdd}"]
    parts = [f"{{{step_key(j)}}} {upd[(j - 1) % 2]} {{{step_key(j)}+t_edge}} {upd[j % 2]}" for j in range(1, steps + 1)]
    lines.append("Vupd_drv upd_drv 0 pwl(0 0 " + parts[0] + ("" if steps > 1 else ")"))
    lines += [f"+ {part}" + (")" if j == steps else "") for j, part in enumerate(parts[1:], start=2)]
    return "\n".join(lines)


def control(runs, vectors=None, tmax_s=None):
    """The .control section: for each run (alterparam assignments, data file, stop time), the
    assignments, a transient from the start state (largest step tmax_s, TMAX_S by default), and its
    vectors (VECTORS by default) written out."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for assignments, data, stop_s in runs:
        lines += [f"alterparam {name}={value}" for name, value in assignments.items()]
        lines += ["reset", f"tran 1p {stop_s:.6g} 0 {tmax_s or TMAX_S:.3g} uic",
                  f"wrdata {data} {' '.join(vectors or VECTORS)}", "destroy all"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def fill_fields(fields, template, error=None):
    """A deck template with its @NAME@ fields filled from fields: a field the template lacks, or
    one it holds that fields leaves over, raises error (BenchError when None). benches/startup.py
    fills its own template with it."""
    error = error or BenchError
    text = Path(template).read_text()
    for key, value in fields.items():
        if key not in text:
            raise error(f"the template {template} has no field {key}")
        text = text.replace(key, value)
    if re.search(r"@[A-Z]+@", text):
        raise error(f"the template {template} has a field this bench does not fill")
    return text


def fill(title, param_lines, control_text, header, netlist, template=TEMPLATE, steps=None, vectors=None):
    """The deck: the template with its fields filled (the code sources for the parameters' number
    of steps, or `steps`; the saved vectors, VECTORS by default); a field left over is an error."""
    steps = steps or max(steps_of([param_lines]), 1)
    return fill_fields({"@TITLE@": title, "@HEADER@": header, "@NETLIST@": netlist, "@PARAMS@": param_lines,
                        "@CODES@": codes_field(steps), "@SAVE@": " ".join(vectors or VECTORS),
                        "@CONTROL@": control_text}, template)


def check_netlist(netlist_path):
    """The listed cells must hold csw_bank with the 10-bit fine code this deck wires."""
    text = Path(netlist_path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?im)^\.subckt\s+csw_bank\s+(.*)$", joined)
    if not match:
        raise BenchError(f"{netlist_path} holds no csw_bank")
    ports = match[1].split()
    fine = [p for p in ports if re.fullmatch(r"fine\d+", p, re.I)]
    if fine != [f"fine{i}" for i in range(FINE_BITS)]:
        raise BenchError(f"csw_bank's fine ports are {fine}, and this deck wires fine0..fine{FINE_BITS - 1}")


RUNS = []   # (deck, runs, time points, wall seconds, CPU seconds) of every ngspice process, for the record


class StepTooSmall(BenchError):
    pass


def simulate(name, title, param_lines, runs, stop_s, vectors=None, tmax_s=None):
    """Write and run one deck of one or more transient runs; returns each run's waves.

    runs: [(alterparam assignments, tag)]; stop_s: one stop time for all, or one a run; vectors:
    the vectors saved and read (VECTORS by default); tmax_s: the largest time step (TMAX_S). The deck's code sources have the number of
    steps of param_lines (params), and a run may assign no step or level beyond it. Fails on any
    ngspice error, a missing data file or vector, or a run that stops before its stop time."""
    stops = list(stop_s) if isinstance(stop_s, (list, tuple)) else [stop_s] * len(runs)
    if len(stops) != len(runs):
        raise BenchError("one stop time a run")
    vectors = list(vectors or VECTORS)
    steps = max(steps_of([param_lines]), 1)
    for assignments, tag in runs:
        beyond = [key for key in assignments if (m := re.fullmatch(r"t_s(\d+)|l(\d+)_\w+", key))
                  and int(m[1] or m[2]) > steps]
        if beyond:
            raise BenchError(f"run {tag} assigns {beyond[:3]} beyond the deck's {steps} steps")
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    check_netlist(netlist)
    datas = [folder / f"{name}_{tag}.dat" for _, tag in runs]
    for data in datas:
        data.unlink(missing_ok=True)
    deck = fill(title, param_lines, control([(a, d, stop) for (a, _), d, stop in zip(runs, datas, stops)], vectors, tmax_s),
                header, netlist, steps=steps, vectors=vectors)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    try:
        # no time-out of its own: each run is bound by its stop time, the bench by signoff's minutes
        done = spice_run.ngspice(path, log, spice_run.simulated(stops), cwd=folder)
    except spice_run.RunError as error:
        raise BenchError(f"ngspice could not start on {path.name}: {error}")
    text = done.text
    # recorded before it is judged: a failed run's seconds count too
    RUNS.append((path.name, len(runs), 0, done.wall_s, done.cpu_s))
    if "Timestep too small" in text or "timestep too small" in text:
        raise StepTooSmall(f"ngspice stopped on a too small time step in {path.name}; see {log}")
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|singular matrix|no such vector", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    waves, points = [], 0
    for data, stop_s in zip(datas, stops):
        if not data.exists():
            raise BenchError(f"ngspice wrote no {data.name}; see {log}")
        names = data.read_text().split("\n", 1)[0].split()
        table = np.loadtxt(data, skiprows=1)
        if table.ndim != 2 or len(table) < 10 or table.shape[1] != len(names):
            raise BenchError(f"{data.name} is garbled or holds too few rows")
        columns = dm.drop_repeated_times(table[:, 0], *[table[:, i] for i in range(1, table.shape[1])])
        wave = {key.lower(): column for key, column in zip(names, columns)}
        missing = [v for v in vectors if v not in wave]
        if missing or "time" not in wave:
            raise BenchError(f"{data.name} lacks {missing or ['time']}")
        if wave["time"][-1] < stop_s * 0.999:
            raise BenchError(f"{data.name} stopped at {wave['time'][-1]:.4g} s of {stop_s:.4g} s; see {log}")
        waves.append(wave)
        points += len(table)
    RUNS[-1] = (path.name, len(runs), points, done.wall_s, done.cpu_s)
    return waves


def load_time(wave, bit, after_s, vdd):
    """The time at which csw_bank's code gate of fine bit `bit` (or "prop") takes a new level after
    after_s: the first crossing of half the supply by its output. The bank takes a code 2 to 3 phi
    periods after the logic's upd toggles with it (cells/csw_bank.sp); a gate that does not
    change within the record raises BenchError."""
    name = f"v(xcsw.q{'prop' if bit == 'prop' else f'fine{bit}'})"
    t, v = wave["time"], wave[name]
    start = np.searchsorted(t, after_s)
    if start >= len(t) - 1:
        raise BenchError(f"{name}: no record after {after_s:.4g} s")
    high = v[start:] > 0.5 * vdd
    change = np.nonzero(high[1:] != high[0])[0]
    if not len(change):
        raise BenchError(f"{name} does not change after {after_s:.4g} s: the bank took no new code")
    i = start + change[0]
    return float(t[i] + (0.5 * vdd - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def ring_edges(wave, vdd_dco):
    """Rising edges of the ring phase p0 at half the DCO's supply."""
    return dm.rising_edges(wave["time"], wave["v(p0)"], 0.5 * vdd_dco)


def block_currents(wave, start, end):
    """Mean supply current of every block over [start, end] (amperes, into the block)."""
    return {block: dm.mean_over(wave["time"], wave[vector], start, end) for block, vector in BLOCKS.items()}


def write_runs(path):
    spice_run.write_record(path, ["deck", "runs", "time_points"], RUNS,
                           "one ngspice process a line, one thread each; cpu_s its user + system seconds")


def failed(bench, error, record):
    """A bench's end on an error: says so on stderr, keeps the record of the runs made so far in
    the run folder (record: its file name), and returns the exit code 1."""
    print(f"{bench} bench failed: {error}", file=sys.stderr)
    folder = os.environ.get("SIGNOFF_DIR")
    if RUNS and folder:
        try:
            write_runs(Path(folder) / record)
        except (OSError, spice_run.RunError) as also:
            print(f"{bench} bench: its record {record} could not be written either: {also}", file=sys.stderr)
    return 1
