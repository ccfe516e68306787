#!/usr/bin/env python3
"""Bench offset: the input-referred offset of the bang-bang detector bbpfd under threshold mismatch.

Run by signoff as a command bench, once a corner, in $SIGNOFF_DIR. It fills the deck template
benches/offset.sp (the detector with its real drivers and load; $SIGNOFF_HEADER, $SIGNOFF_NETLIST)
and runs ngspice once for each step of its searches, every seed's transient in the same run.

Mismatch. ASAP7 has no mismatch models: each of the detector's transistors (every device line of
the subcircuit bbpfd in $SIGNOFF_NETLIST, in netlist order) gets its own threshold offset
delvtrand, drawn from numpy's default_rng(seed).normal(0, SIGMA_VT_V) for the fixed SEEDS 1..30.
The drivers of the bench carry no mismatch: the offset is the detector's alone.

Decision. A transient is a train of 1 ns cycles, ref and fb rising once a cycle (30 ps source
edges); sgn is read at ref's falling edge, 500 ps after the rising edges (the logic reads it there,
2 ns after them, at 250 MHz). A transient stops at the end of that edge in its last cycle. The detector's latch holds its last decision where the mutex does not
resolve, so the switching point depends on the decision before:
  up: a cycle with fb 30 ps early sets sgn = 0, then the tested cycle; the least fb delay that
      gives sgn = 1 is the up point;
  dn: a cycle with fb 30 ps late sets sgn = 1, then the tested cycle; the greatest fb delay that
      gives sgn = 0 is the dn point.
Each is found by bisection on the source delay (Bisection), the seed-free points to
NOMINAL_RESOLUTION_PS and each seed's to SEED_RESOLUTION_PS or better; the delay at the pins (fb's
crossing of vdd/2 less ref's) is measured in every tested cycle, and a point is the mean of the pin
delays of the last failing and the last passing test.
  offset = (up + dn) / 2       (the point that the bang-bang loop dithers about)
  window = (up - dn) / 2       (half-width of the zone that keeps the previous decision)
The points are referred to the pins at vdd/2, so they hold the difference of the two inputs'
edges: with ref behind the same two inverters as fb, the seed-free offset was +0.18 ps at tt
(window 1.04 ps), against +5.36 ps with the top's drivers here (one seed-free search at tt with
that change to the template, not kept).
The seed-free detector is searched first from a wide bracket; each seed's searches start from a
bracket of +-SEED_HALF_PS about the seed-free points, and widen by themselves where a seed lies
outside. A search that has not converged within MAX_TESTS tests fails the bench.

Prints: offset_3sigma_ps (3 standard deviations, ddof = 1, of the seeds' offsets about their
mean), offset_mean_ps, sigma_vt_mv (the sigma the draws were made with), samples (seeds whose
searches converged), window_ps (the seed-free window). Writes offset_seeds.csv (per seed) and
offset_meta.txt (pfd_offset_ps, pfd_meta_ps and the seed-free time to decision against the
error) in $SIGNOFF_DIR for the model's parameters. Exits non-zero when ngspice fails, a transient
stops short, a measure finds nothing, a preset cycle does not set its decision, or a search does
not converge.
"""

import csv
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_common import BenchError, env  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "offset.sp"

SIGMA_VT_V = 0.015             # the specification's threshold mismatch, one sigma
SEEDS = tuple(range(1, 31))    # fixed seeds, one sample each (the specification's 30 samples)
T_CYCLE_S = 1.0e-9             # one decision a cycle
T_START_S = 0.5e-9             # first rising edge: the nodes settle from 0 V (uic) before it
T_EDGE_S = 30e-12              # source edges (the loop bench's reference edge)
PRESET_PS = 30.0               # the cycle before a test: fb this far early (sets 0) or late (sets 1)
NOMINAL_HALF_PS = 24.0         # seed-free bracket about a zero source delay (the fb drivers add
                               # about 13 ps at tt)
SEED_HALF_PS = 4.0             # each seed's bracket about the seed-free points (3 sigma of the
                               # 1.1-1.4 ps spread seen at tt and ss; a seed outside widens its own
                               # bracket, at the cost of its own extra runs)
NOMINAL_RESOLUTION_PS = 0.25   # a search stops when its bracket is this narrow: the point is its
                               # middle, within 0.125 ps; the seed-free search (eight 4.5 ns runs of
                               # one transient, about 2 s each) sets every seed's bracket and the meta
SEED_RESOLUTION_PS = 0.5       # each seed's searches: every point within 0.25 ps, below a tenth of
                               # pfd_offset's margin at every corner (0.32 ps at ss); four runs of
                               # 30 transients from the +-SEED_HALF_PS bracket, against five at
                               # 0.25 ps (3 sigma moved by 0.03-0.04 ps: docs/failures/block-bench-cost.md)
MAX_TESTS = 16                 # a search that needs more has not converged: the bench fails
TMAX_S = 50e-12                # largest time step (the edges set the points; 20 ps changed a
                               # point by less than 0.01 ps)
META_ERRORS_PS = (0.25, 0.5, 1.0, 2.0, 5.0, 10.0)   # seed-free time to decision, beyond each point


class NotConverged(BenchError):
    pass


# ----------------------------------------------------------------------------------------------
# The search and the statistics (tests/test_offset.py)

class Bisection:
    """The point where a decision turns from False (below) to True (above), by bisection.

    lo and hi start as an assumed bracket, not tested. Each test narrows it; once it is no wider
    than resolution, an end that was never tested is tested, and a result that contradicts the
    assumption moves the bracket out by its first width on that side. More than max_tests tests
    raise NotConverged. at() is the mean of the measured values (e.g. the pin delays) recorded
    with the tests at the final lo and hi."""

    def __init__(self, lo, hi, resolution, max_tests=MAX_TESTS):
        if not hi > lo or not resolution > 0:
            raise ValueError(f"bad bracket [{lo}, {hi}] or resolution {resolution}")
        self.lo, self.hi, self.resolution, self.max_tests = float(lo), float(hi), float(resolution), max_tests
        self.width0 = self.hi - self.lo
        self.lo_value = self.hi_value = None      # measured value at a tested end
        self.tests = 0

    def point(self):
        """The next point to test, or None when the search is done."""
        if self.hi - self.lo > self.resolution * (1 + 1e-9):
            return (self.lo + self.hi) / 2
        if self.lo_value is None:
            return self.lo
        if self.hi_value is None:
            return self.hi
        return None

    def record(self, x, result, value):
        if self.tests >= self.max_tests:
            raise NotConverged(f"no switching point within {self.max_tests} tests (bracket [{self.lo:.4g}, {self.hi:.4g}])")
        self.tests += 1
        if not np.isfinite(value):
            raise BenchError(f"the measured value at {x:.4g} is {value}")
        if result:
            if x <= self.lo:                       # the assumed lower end decides True: move out
                self.lo, self.lo_value = x - self.width0, None
            self.hi, self.hi_value = x, value
        else:
            if x >= self.hi:
                self.hi, self.hi_value = x + self.width0, None
            self.lo, self.lo_value = x, value

    @property
    def done(self):
        return self.point() is None

    def at(self):
        if not self.done:
            raise NotConverged(f"the search stopped at the bracket [{self.lo:.4g}, {self.hi:.4g}] after {self.tests} tests")
        return (self.lo_value + self.hi_value) / 2

    def source_at(self):
        return (self.lo + self.hi) / 2


def offset_stats(offsets_ps):
    """Mean, standard deviation (ddof = 1, about the mean) and 3 sigma of the seeds' offsets."""
    values = np.asarray(offsets_ps, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError(f"offsets must be two or more finite numbers, got {offsets_ps!r}")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, 3 * sigma


def draws(seed, count, sigma_v=SIGMA_VT_V):
    """The threshold offsets (V) of one seed's devices, in netlist order."""
    return np.random.default_rng(seed).normal(0.0, sigma_v, count)


def device_names(netlist, cell="bbpfd"):
    """The device instances (N...) of one subcircuit in a netlist text, in order."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", netlist)
    if not match:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    names = re.findall(r"(?im)^(n\w+)\s", match[0])
    if not names:
        raise BenchError(f"the subcircuit {cell} has no device lines")
    return names


# ----------------------------------------------------------------------------------------------
# Transients

def train(delays_ps, vdd):
    """PWL lists of the ref and fb sources for a train of cycles with these fb source delays."""
    ref, fb = ["0 0"], ["0 0"]
    for k, delay in enumerate(delays_ps):
        start = T_START_S + k * T_CYCLE_S
        for points, t in ((ref, start), (fb, start + delay * 1e-12)):
            points += [f"{t:.7e} 0", f"{t + T_EDGE_S:.7e} {vdd}",
                       f"{t + T_CYCLE_S / 2:.7e} {vdd}", f"{t + T_CYCLE_S / 2 + T_EDGE_S:.7e} 0"]
    return " ".join(ref), " ".join(fb)


def stop_of(cycles):
    """A transient's stop: the end of ref's falling edge in its last cycle, where that cycle's sgn
    is read at the start of the edge (the half cycle after it was simulated and never read)."""
    return T_START_S + (cycles - 1) * T_CYCLE_S + T_CYCLE_S / 2 + T_EDGE_S


class Block:
    """One transient of the control section: a label, the device offsets, the cycles' delays."""

    def __init__(self, label, offsets, delays_ps, crossings=()):
        self.label, self.offsets, self.delays = label, offsets, list(delays_ps)
        self.crossings = tuple(crossings)       # cycles whose sgn crossing time is measured


def control_lines(blocks, devices, vdd, check=False):
    vh = vdd / 2
    lines = []
    for block in blocks:
        tag = block.label
        lines.append(f"* {tag}")
        lines += [f"alter @n.xdut.{name.lower()}[delvtrand]={value:.6e}" for name, value in zip(devices, block.offsets)]
        _, fb = train(block.delays, vdd)
        lines.append(f"alter @vfb[pwl] = [ {fb} ]")
        stop = stop_of(len(block.delays))
        lines.append(f"tran 1p {stop:.6e} 0 {TMAX_S:.3e} uic")
        lines.append(f"let {tag}_end = time[length(time)-1]")
        lines.append(f"print {tag}_end")
        for k in range(len(block.delays)):
            start = T_START_S + k * T_CYCLE_S
            lines.append(f"meas tran {tag}_s{k} find v(sgn) at={start + T_CYCLE_S / 2:.6e}")
            lines.append(f"meas tran {tag}_r{k} when v(ref)={vh:.5f} rise=1 from={start - 0.2e-9:.6e}")
            lines.append(f"meas tran {tag}_f{k} when v(fb)={vh:.5f} rise=1 from={start - 0.2e-9:.6e}")
            if k in block.crossings:
                lines.append(f"meas tran {tag}_g{k} when v(sgn)={vh:.5f} cross=1 from={start - 0.2e-9:.6e} "
                             f"to={start + T_CYCLE_S / 2:.6e}")
        if check:
            for i, name in enumerate(devices):
                lines += [f"let {tag}_v{i} = @n.xdut.{name.lower()}[delvtrand]", f"print {tag}_v{i}"]
    return lines


def parse_values(text):
    return {m[0].lower(): float(m[1]) for m in re.findall(r"(?m)^\s*(@?[\w.\[\]]+)\s*=\s*(\S+)\s*$", text)
            if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", m[1])}


RUNS = []


def run_blocks(name, blocks, devices, vdd, check=False):
    """Run the blocks in one ngspice run; per block and cycle: (sgn is 1, pin delay in ps, time from
    the later pin edge to sgn's crossing of vdd/2 in ps, or None where it is not measured)."""
    folder = Path(env("SIGNOFF_DIR"))
    ref, fb = train([0.0] * max(len(b.delays) for b in blocks), vdd)
    deck = TEMPLATE.read_text()
    fills = {"@HEADER@": env("SIGNOFF_HEADER"), "@NETLIST@": env("SIGNOFF_NETLIST"), "@VDD@": f"{vdd}",
             "@REF_PWL@": ref, "@FB_PWL@": fb,
             "@RUNS@": "\n".join(control_lines(blocks, devices, vdd, check))}
    for key, value in fills.items():
        deck = deck.replace(key, value)
    if "@" in re.sub(r"(?m)^(alter|print|\*) .*$|@n\.\S+", "", deck):
        raise BenchError("the deck template has a placeholder that was not filled")
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = spice_run.ngspice(path, log, f"{len(blocks)} transients, "
                                 + spice_run.simulated([stop_of(len(b.delays)) for b in blocks]), cwd=folder)
    except spice_run.RunError as error:
        raise BenchError(f"ngspice could not start on {path.name}: {error}")
    text = done.text
    RUNS.append((name, len(blocks), done.wall_s, done.cpu_s))
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|failed!|simulation\(s\) aborted|Timestep too small|singular matrix|no such vector", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return read_cycles(parse_values(text), blocks, devices, vdd, check, log)


def read_cycles(values, blocks, devices, vdd, check=False, log="the log"):
    """Per block and cycle from a run's printed values: (sgn is 1, pin delay in ps, time from the
    later pin edge to sgn's crossing of vdd/2 in ps, or None where it is not measured)."""
    results = {}
    for block in blocks:
        tag = block.label.lower()
        stop = stop_of(len(block.delays))
        end = values.get(f"{tag}_end")
        if end is None or end < stop * (1 - 1e-9):
            raise BenchError(f"{block.label}'s transient stopped at {end} s, before {stop:.4g} s; see {log}")
        cycles = []
        for k in range(len(block.delays)):
            try:
                sgn, rise_ref, rise_fb = (values[f"{tag}_{x}{k}"] for x in "srf")
            except KeyError as missing:
                raise BenchError(f"no measure {missing} in {log}")
            if min(abs(sgn), abs(sgn - vdd)) > 0.1 * vdd:
                raise BenchError(f"{block.label} cycle {k}: sgn is {sgn:.3f} V at its read time, not a logic level")
            crossing = None
            if k in block.crossings:
                if f"{tag}_g{k}" not in values:
                    raise BenchError(f"no measure {tag}_g{k} in {log}")
                crossing = (values[f"{tag}_g{k}"] - max(rise_ref, rise_fb)) * 1e12
            cycles.append((sgn > vdd / 2, (rise_fb - rise_ref) * 1e12, crossing))
        results[block.label] = cycles
        if check:
            for i, (device, value) in enumerate(zip(devices, block.offsets)):
                read = values.get(f"{tag}_v{i}")
                if read is None or abs(read - float(f"{value:.6e}")) > 1e-6 * abs(value) + 1e-12:
                    raise BenchError(f"{block.label}: {device} holds delvtrand {read}, not {value:.6e}")
    return results


class SeedSearch:
    """The up and dn searches of one sample."""

    def __init__(self, label, offsets, up_bracket, dn_bracket, resolution=NOMINAL_RESOLUTION_PS):
        self.label, self.offsets = label, offsets
        self.up = Bisection(*up_bracket, resolution)
        self.dn = Bisection(*dn_bracket, resolution)

    @property
    def done(self):
        return self.up.done and self.dn.done

    def block(self):
        delays, self.tested = [], []
        for search, preset in ((self.up, -PRESET_PS), (self.dn, +PRESET_PS)):
            x = search.point()
            if x is not None:
                centre = (search.lo + search.hi) / 2
                delays += [centre + preset, x]
                self.tested.append((search, x, preset > 0))
        return Block(self.label, self.offsets, delays)

    def record(self, cycles):
        for k, (search, x, preset_state) in enumerate(self.tested):
            (preset_sgn, _, _), (sgn, pin, _) = cycles[2 * k], cycles[2 * k + 1]
            if preset_sgn != preset_state:
                raise BenchError(f"{self.label}: the preset cycle ({PRESET_PS} ps) gave sgn = {int(preset_sgn)}")
            search.record(x, sgn, pin)

    def result(self):
        up, dn = self.up.at(), self.dn.at()
        return {"offset_ps": (up + dn) / 2, "window_ps": (up - dn) / 2, "up_ps": up, "dn_ps": dn,
                "tests": self.up.tests + self.dn.tests}


def search_all(searches, devices, vdd, prefix):
    """Advance every search by one test a run until all are done."""
    step = 0
    while not all(s.done for s in searches):
        active = [s for s in searches if not s.done]
        step += 1
        if step > 2 * MAX_TESTS:
            raise NotConverged(f"{prefix}: searches still open after {step - 1} runs")
        blocks = [s.block() for s in active]
        results = run_blocks(f"{prefix}{step:02d}", blocks, devices, vdd, check=(step == 1))
        for s in active:
            s.record(results[s.label])
    return step


def main():
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    folder = Path(env("SIGNOFF_DIR"))
    devices = device_names(Path(env("SIGNOFF_NETLIST")).read_text())
    began = time.monotonic()

    # the seed-free detector, from a wide bracket about a zero source delay
    nominal = SeedSearch("nom", np.zeros(len(devices)), (-NOMINAL_HALF_PS, NOMINAL_HALF_PS),
                         (-NOMINAL_HALF_PS, NOMINAL_HALF_PS))
    search_all([nominal], devices, vdd, "nominal")
    nom = nominal.result()
    up_src, dn_src = nominal.up.source_at(), nominal.dn.source_at()
    skew = nom["up_ps"] - up_src           # pin delay less source delay (the drivers' difference)

    # time to decision against the error beyond each point, seed-free
    delays, expect = [], []
    for error in META_ERRORS_PS:
        delays += [up_src - PRESET_PS, up_src + error, dn_src + PRESET_PS, dn_src - error]
        expect += [(False, None), (True, ("up", error)), (True, None), (False, ("dn", error))]
    tested = [k for k, (_, what) in enumerate(expect) if what]
    meta_cycles = run_blocks("meta", [Block("meta", np.zeros(len(devices)), delays, tested)], devices, vdd)["meta"]
    decision = []
    for k, (state, what) in enumerate(expect):
        sgn, pin, crossing = meta_cycles[k]
        if sgn != state:
            raise BenchError(f"seed-free: cycle {k} ({what}) gave sgn = {int(sgn)}, not {int(state)}")
        if what:
            decision.append((what[0], what[1], pin, crossing))

    # the seeds, each from a bracket about the seed-free points
    searches = [SeedSearch(f"seed{seed}", draws(seed, len(devices)),
                           (up_src - SEED_HALF_PS, up_src + SEED_HALF_PS),
                           (dn_src - SEED_HALF_PS, dn_src + SEED_HALF_PS), SEED_RESOLUTION_PS) for seed in SEEDS]
    runs = search_all(searches, devices, vdd, "seeds")
    rows = [(seed, s.result()) for seed, s in zip(SEEDS, searches)]
    mean, sigma, three = offset_stats([r["offset_ps"] for _, r in rows])
    applied = np.concatenate([s.offsets for s in searches])

    with open(folder / "offset_seeds.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["seed", "offset_ps", "window_ps", "up_ps", "dn_ps", "tests", "draw_sigma_mv"])
        for (seed, r), s in zip(rows, searches):
            out.writerow([seed, f"{r['offset_ps']:.4f}", f"{r['window_ps']:.4f}", f"{r['up_ps']:.4f}",
                          f"{r['dn_ps']:.4f}", r["tests"], f"{np.std(s.offsets, ddof=1) * 1e3:.3f}"])
    meta = [f"# generated by benches/offset.py (bench offset) at corner {corner}: bbpfd alone, "
            f"{len(SEEDS)} fixed seeds of {SIGMA_VT_V * 1e3:g} mV threshold mismatch",
            f"# pfd_offset_ps: mean of the seeds' offsets (fb delay at the pins where the decision turns,",
            f"# mid-way between the up and dn points); pfd_meta_ps: seed-free half-width of the zone where",
            f"# the latch keeps its previous decision (up - dn) / 2; sgn read 500 ps after the rising edges",
            f"corner {corner}",
            f"pfd_offset_ps {mean:.4f}",
            f"pfd_offset_sigma_ps {sigma:.4f}",
            f"pfd_meta_ps {nom['window_ps']:.4f}",
            f"nominal_offset_ps {nom['offset_ps']:.4f}",
            f"nominal_up_ps {nom['up_ps']:.4f}",
            f"nominal_dn_ps {nom['dn_ps']:.4f}",
            f"resolution_ps {NOMINAL_RESOLUTION_PS}",
            f"seed_resolution_ps {SEED_RESOLUTION_PS}",
            "# seed-free time to decision: side, error beyond the point (ps), pin delay (ps),",
            "# sgn's crossing of vdd/2 after the later of the two pin edges (ps)"]
    meta += [f"decision_{side}_{error:g} {pin:.4f} {t:.2f}" for side, error, pin, t in decision]
    (folder / "offset_meta.txt").write_text("\n".join(meta) + "\n")
    spice_run.write_record(folder / "offset_runs.txt", ["run", "transients"], RUNS,
                           "one ngspice process a line, one thread each; cpu_s its user + system seconds",
                           [f"transients {sum(r[1] for r in RUNS)}; bench wall seconds {time.monotonic() - began:.1f}"])

    print(f"offset_3sigma_ps = {three:.4f}")
    print(f"offset_mean_ps = {mean:.4f}")
    print(f"sigma_vt_mv = {SIGMA_VT_V * 1e3:g}")
    print(f"samples = {len(rows)}")
    print(f"window_ps = {nom['window_ps']:.4f}")
    print(f"offset bench: skew of the drivers {skew:.2f} ps, {runs} runs for the seeds, draws' sigma "
          f"{np.std(applied, ddof=1) * 1e3:.2f} mV over {applied.size}; {time.monotonic() - began:.0f} s wall, "
          f"{sum(r[-1] for r in RUNS):.0f} s of one core in ngspice", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"offset bench: {error}", file=sys.stderr)
        sys.exit(1)
