#!/usr/bin/env python3
"""Bench tuning: the DCO's range, band overlap, fine-code gain and output clock, FLL closed.

Run by signoff as a command bench, once a corner and temperature (SIGNOFF_TEMP), in $SIGNOFF_DIR.
Each operating point is one ngspice run of the deck template benches/tuning.sp: the DCO
(cells/dco.sp) with the divider on p0 (cells/divider.sp: tspc_div2 and its three div23_cell, fb
loaded by the detector's input gates), clk_buf on n0 and p0 into the ADC's 20 fF, the codes through 1
kohm, the FLL's two state nodes preset from an estimate. Up to two runs go at once
(TUNING_PARALLEL), one thread each.

Points (lp 0, prop 0 unless named):
- every band at fine 0 and fine 1023 (the sweep);
- the band that holds 4 GHz (the one whose code for 4 GHz lies nearest the middle of the fine
  range) at fine 0 and 1023, in lp 0 and lp 1, each with the prop unit's share of Csw read from
  the charge that the Csw bank draws with prop 0 and prop 1 (benches/tuning_prop.sp: two banks
  switched at that point's frequency from its vs). The FLL makes the period linear in Csw, so the
  prop-1 rows of dco_table.csv are that point's period times (1 + share), with its vctrl: derived,
  not a closed-loop prop-1 run, whose frequency difference of 1e-4 scattered by 15 to 35 % with
  the time grid (docs/failures/tuning-prop-step-noise.md). These lp 1 and prop-1 rows feed
  model/make_params.py alone, which reads ss at 105 C and ff at -40 C (their own temperatures):
  at ss -40 C and ff 105 C they are not run (params_read_here);
- 3.0 and 5.0 GHz, codes interpolated in period from the sweep, for the output clock;
- the typical corner (TT models, 0.70 V, 25 C, rfac = cfac = 1, the same cells and wire load) at
  fine 0 and 1023 of its 4 GHz band, simulated here with its own header, for the fine gain.

Figures (the specification's tuning rows):
  f_low_ghz        the lowest frequency of the sweep points in regulation (band 7 fine 1023 when it
                   is); f_high_ghz the highest (band 0 fine 0 when it is)
  overlap_min_pct  the least, over adjacent bands b and b+1, of (f(b+1, 0) - f(b, 1023)) over the
                   mean of the two, in % (negative: a gap)
  kdco_dev_pct     the fine-code gain at 4 GHz, f^2 dT/dcode with dT/dcode from fine 0 and 1023
                   of the 4 GHz band (the FLL makes the period linear in the code), against the
                   typical corner's, in %
  out_swing_pct    the least per-period swing at the 20 fF load at 5.0 GHz, in % of the supply
  out_duty_pct     the duty at the 20 fF load at 3.0 and at 5.0 GHz, the one farthest from 50 %
A point of the 4 GHz band or of the typical reference (the fine gain's four points) whose window
has not settled (its halves differ by more than SETTLE_TOL) is run once more, preset from where it
ended (its first figures stay in tuning_points.csv); the others are named on stderr with their
drift (at ss, where the FLL is slowest, every run is 1.3 times as long).
Start: every run starts by .ic only (uic), powered and biased: the supplies, the code lines and
the nodes of bias_r and freq_det at their operating point in the run's mode (a DC run of the two
cells at this setting, bias_points; start_ic), vctrl and vs at their estimate (vs_ic), the ring's
phases in a static pattern (benches/tuning.sp); no source acts on the FLL's state nodes.
A point is in regulation when vctrl lies inside the detector's window: at least 2 kT/q above vs
(the detector's NMOS saturated) and 2 kT/q below its PMOS's source vdd - VR (the paper's 4 kT/q
of headroom for the two devices: Jang et al., Section III, eq. (33)); a frequency read with vctrl
at a rail is not one that the FLL set. Frequencies are read over whole periods between rising
edges of p0 in the last 2 or 3 ns of a run, a multiple of 4 periods in the low-noise mode and of
8 in the low-power mode (the Csw bank switches every 2 or 4 periods); a point whose two halves
of that window differ by more than SETTLE_TOL is named on stderr and in tuning_points.csv (the
FLL still settling: docs/failures/tuning-start-kick.md).

Time step: the sweep's points other than the 4 GHz band's two ends (the kinds in SWEEP_KINDS,
which give the range and the band overlap from their frequencies alone) run with a largest step of
TMAX_SWEEP_S (5 ps), about 27 % fewer time points than at 3 ps. The 4 GHz band's ends and the
typical corner's (the fine gain), the low-power mode's points and the output clock's (duty and
swing) keep TMAX_S (3 ps): with 5 ps there too the fine gain moved by 0.28 points at ss -40 C
(docs/failures/tuning-time-step.md). With the sweep at 5 ps every figure stayed within a tenth of
its margin at tt, ss and ff, -40 and 105 C (the configuration's comment on this bench has them).

Writes in $SIGNOFF_DIR: dco_table.csv (which,temp_c,lp,band,fine,prop,f_hz,vctrl_v; vctrl_v is
the mean over the window), the points with their regulation margins and supply currents
(tuning_points.csv), and each run's wall and CPU seconds, the prop steps, the 4 GHz code and the least
vctrl headroom (tuning_runs.txt). Exits non-zero when a simulation fails, stops short, or a
measure finds nothing.
"""

import concurrent.futures
import csv
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_common  # noqa: E402
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = Path(__file__).resolve().parent / "tuning.sp"
LIMITS = ROOT / "signoff" / "oscsampclk.limits.toml"
PROP_TEMPLATE = Path(__file__).resolve().parent / "tuning_prop.sp"

FINE_BITS, BAND_BITS = 10, 3
FINE_MAX = 2 ** FINE_BITS - 1
BANDS = 2 ** BAND_BITS
RBAND = 1
F_KDCO_HZ = 4.0e9
F_CLOCK_HZ = (3.0e9, 5.0e9)
TYPICAL = {"process": "tt", "vdd": 0.70, "temp": 25.0, "rfac": 1.0, "cfac": 1.0}
K_B, Q_E = 1.380649e-23, 1.602176634e-19

TMAX_S = 3e-12             # largest time step (83 a period at 4 GHz, 48 at 6.3 GHz; the loop bench's)
TMAX_SWEEP_S = 5e-12       # ... of the sweep's points other than the 4 GHz band's ends (kinds in
                           # SWEEP_KINDS: range and overlap, read from frequencies alone); the 4 GHz
                           # band's points (the fine gain against the typical corner's, the prop
                           # unit, the low-power mode), the typical corner's and the output clock's
                           # (duty and swing) keep TMAX_S
SWEEP_KINDS = ("sweep", "sweep_slow")
WINDOW_S = 2.0e-9          # frequencies are read over the last 2 ns of a run (8 to 12 periods),
WINDOW_LONG_S = 3.0e-9     # or 3 ns below SLOW_HZ and at the 4 GHz band's points (the low-power
                           # mode's pattern is 4 periods; those points' figures are the most exact)
SETTLE_TOL = 2e-3          # the window's halves must agree within 0.2 %
# Run lengths by kind of point. The ring moves ~1.4 % of f per mV of vctrl, so even a preset within
# 1 mV starts 1 % off, and the FLL takes that back with a time constant of 1 to 2 ns (longer at ss,
# below SLOW_HZ, and in the low-power mode with half the detector's gm): a 4.5 ns run reads within
# ~0.4 % (the sweep's figures have margins of 2 % and more). With the bias started at its
# operating point (start_ic) the start no longer kicks vctrl (36-40 mV down in the first 0.2 ns
# when the bias came up from 0 V), and the sweep's points are back at 4.5 and 6 ns (from 9 and
# 10.5): at tt -40, ss -40 and ff 105 C range_low, range_high and band_overlap stayed within a tenth
# of their margins of the 9/10.5 ns runs' (docs/failures/tuning-start-kick.md). The fine gain's
# four points (the 4 GHz band's ends, which also set the model's parameters, and the typical
# corner's) run 9 ns (11.7 ns at ss): the fine gain is a difference of two periods about 16 %
# apart, and at 7 and 5.5 ns the typical corner's two points still read 0.03 and 0.07 % off their
# 10 ns frequencies (settled by SETTLE_TOL), which moved kdco_dev_pct by 0.35 to 0.74 points
# (-18.132 against -17.593 % at ff 105 C, where a tenth of the margin is 0.24). At 9 ns (from 12
# and 10) the 12/10 ns runs' waves cut there moved kdco_dev_pct by -0.135 to +0.058 points at the
# six points, 0.002 at ss -40 C (a tenth of its margin 0.158), +0.055 at ff 105 C (failure note
# "The DCO's uic start kicked vctrl by 30-40 mV and the FLL took 6 ns to settle",
# section "The fine gain's points cut to 9 ns").
RUN_S = {"anchor": 9.0e-9, "lp1": 8.5e-9, "sweep": 4.5e-9, "sweep_slow": 6.0e-9,
         "clock": 4.5e-9, "clock_slow": 6.0e-9, "typical": 9.0e-9}
LONG_WINDOW = ("anchor", "lp1", "sweep_slow", "clock_slow")
RUN_SCALE = {"ss": 1.3}     # the FLL settles slower at the slow corner (a time constant of ~2 ns at
                            # ss -40 C against ~1 ns at tt): its runs are 1.3 times as long
SLOW_HZ = 3.4e9
PARALLEL = int(os.environ.get("TUNING_PARALLEL", "2"))   # ngspice runs at once, one thread each
                           # (TUNING_PARALLEL=1 where a run may take only one core)

# Design values that set the first estimate of each point (cells/csw_bank.sp, cells/dco.sp):
# Csw at band 2 fine 600 is ~3.85 pF and gives 4.0 GHz at tt 25 C; the band step is 472 fF and
# the fine LSB 0.70 fF; vctrl (sampled at the ring's edges) at 4 GHz was 0.3875, 0.373, 0.347 V
# at tt -40, 25, 105 C, 21 mV higher at ss and 9.5 mV lower at ff, ~15-20 mV a GHz (this bench).
C_REF_FF, BAND_FF, LSB_FF = 3850.0, 472.0, 0.70
VCTRL_4G_TT_V = ((-40.0, 0.3875), (25.0, 0.373), (105.0, 0.347))
VCTRL_PROCESS_V = {"tt": 0.0, "ss": 0.021, "ff": -0.0095}
VCTRL_SLOPE_V_PER_HZ = 0.0155e-9
VS_ABOVE_VSW_V = 0.0024    # vs sits this far above the replica's Vsw (tt, both modes)
CLB_SHARE, CLB_VS_V = 0.36, 0.13   # freq_det's CLb (5.76 of 16 pF, to vdd) and its own ic (vs at 0.13 V)


class BenchError(RuntimeError):
    pass


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


# ---------------------------------------------------------------------------------------------
# Measurements (pure functions; tests/test_tuning.py)

def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v) or len(t) < 2:
        raise MeasureError("time and value must be 1-D arrays of one length, at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform's times do not increase")
    return t, v


def edges(t, v, level, rising=True):
    """Times where v crosses level upward (or downward), linearly interpolated."""
    t, v = _wave(t, v)
    a, b = v[:-1], v[1:]
    hit = (a < level) & (b >= level) if rising else (a >= level) & (b < level)
    i = np.nonzero(hit)[0]
    if len(i) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V")
    return t[i] + (level - a[i]) / (b[i] - a[i]) * (t[i + 1] - t[i])


def whole_periods(edge_times, start, end, multiple):
    """The edges in [start, end] that bound the largest number of whole periods that is a multiple of
    `multiple`, counted back from the last edge. Periods must be regular (0.5 to 1.5 times the
    median), and the edges must reach both ends of the window."""
    x = np.asarray(edge_times, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    x = x[(x >= start) & (x <= end)]
    n = (len(x) - 1) // multiple * multiple
    if n < multiple or n < 2:
        raise MeasureError(f"fewer than {max(multiple, 2)} whole periods between {start:.4g} and {end:.4g} s")
    x = x[len(x) - 1 - n:]
    p = np.diff(x)
    med = np.median(p)
    if np.any(p < 0.5 * med) or np.any(p > 1.5 * med):
        raise MeasureError("a period lies outside 0.5 to 1.5 times the median: a missing or extra edge")
    # the count drops up to multiple - 1 periods at the start; more than that, or more than 1.5
    # periods at the end, means that the edge train stops inside the window
    if x[0] - start > (multiple + 0.5) * med or end - x[-1] > 1.5 * med:
        raise MeasureError("the edges stop short of the window")
    return x


def frequency(edge_times, start, end, multiple=4):
    """Mean frequency over whole periods (a multiple of `multiple`) in [start, end]."""
    x = whole_periods(edge_times, start, end, multiple)
    return (len(x) - 1) / (x[-1] - x[0])


def settled_frequency(edge_times, start, end, tol, pattern=2):
    """The frequency over [start, end], and whether the two halves of the periods read agree within
    tol (relative), and by how much. The ring's periods repeat every `pattern` periods (2 where the
    Csw bank switches every other period, 4 in the low-power mode), so each half holds a whole
    number of patterns and the whole a multiple of 2 * pattern."""
    x = whole_periods(edge_times, start, end, 2 * pattern)
    n = len(x) - 1
    h = n // 2
    f1 = h / (x[h] - x[0])
    f2 = h / (x[n] - x[h])
    return n / (x[n] - x[0]), abs(f2 / f1 - 1) <= tol, f2 / f1 - 1


def duty_and_swing(t, v, level, start, end, multiple=2):
    """Duty (high time over period, whole periods between rising edges, a multiple of `multiple`)
    in %, and the least per-period swing (max - min) in volts, over [start, end]."""
    t, v = _wave(t, v)
    rises = whole_periods(edges(t, v, level, True), start, end, multiple)
    falls = edges(t, v, level, False)
    high, swings = 0.0, []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {a:.4g} s")
        high += inside[0] - a
        m = (t >= a) & (t <= b)
        swings.append(float(np.max(v[m]) - np.min(v[m])))
    return 100.0 * high / (rises[-1] - rises[0]), min(swings)


def worst_duty(duties):
    """The duty farthest from 50 %, as the duty itself."""
    duties = [float(d) for d in duties]
    if not duties or not all(math.isfinite(d) for d in duties):
        raise MeasureError("no duty to judge")
    return max(duties, key=lambda d: abs(d - 50.0))


def overlap_min_pct(f_fast, f_slow):
    """Least overlap of adjacent bands in %. f_fast[b] is band b at fine 0 (its highest frequency),
    f_slow[b] at the largest fine code (its lowest); band b+1 is slower than band b. The overlap
    of b and b+1 is f_fast[b+1] - f_slow[b], as a share of their mean (where the bands meet)."""
    bands = sorted(f_fast)
    if sorted(f_slow) != bands or len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasureError("overlap needs both ends of at least two consecutive bands")
    values = [float(f_fast[b]) for b in bands] + [float(f_slow[b]) for b in bands]
    if not all(math.isfinite(x) and x > 0 for x in values):
        raise MeasureError("band frequencies must be positive and finite")
    shares = []
    for b in bands[:-1]:
        meet = 0.5 * (f_fast[b + 1] + f_slow[b])
        shares.append(100.0 * (f_fast[b + 1] - f_slow[b]) / meet)
    return min(shares)


def period_slope(code_a, f_a, code_b, f_b):
    """dT/dcode (s per LSB) from two codes' frequencies: the FLL makes the period linear in Csw."""
    if code_a == code_b or not all(math.isfinite(x) and x > 0 for x in (f_a, f_b)):
        raise MeasureError("the slope needs two different codes with positive frequencies")
    return (1.0 / f_b - 1.0 / f_a) / (code_b - code_a)


def kdco_hz(f_hz, tfine_s):
    """|df/dcode| at f for a period slope dT/dcode: f^2 dT/dcode."""
    return f_hz * f_hz * abs(tfine_s)


def kdco_dev_pct(tfine_corner, tfine_typical):
    """The fine gain at 4 GHz against the typical corner's, in %: both are f^2 dT/dcode at the same f."""
    if not (math.isfinite(tfine_corner) and math.isfinite(tfine_typical)) or tfine_typical == 0 or tfine_corner == 0:
        raise MeasureError("the fine gains must be finite and non-zero")
    return 100.0 * (tfine_corner / tfine_typical - 1.0)


def code_for(f_target, band_points):
    """(band, fine) for f_target: band_points[b] = ((fine_a, f_a), (fine_b, f_b)) of one band; the
    period is interpolated linearly in the code. Of the bands that hold f_target within 0..FINE_MAX,
    the one whose code lies nearest the middle. None when no band holds it."""
    best = None
    for band, ((ca, fa), (cb, fb)) in band_points.items():
        slope = period_slope(ca, fa, cb, fb)
        code = ca + (1.0 / f_target - 1.0 / fa) / slope
        if 0 <= code <= FINE_MAX:
            score = abs(code - FINE_MAX / 2)
            if best is None or score < best[0]:
                best = (score, band, int(round(code)))
    return None if best is None else (best[1], best[2])


def regulation_margins(vctrl, vs, vsp, temp_c):
    """Headroom of vctrl inside the detector's window (volts): above vs + 2 kT/q and below
    vsp - 2 kT/q, where vsp = vdd - VR is the source of the detector's PMOS."""
    vt = K_B * (temp_c + 273.15) / Q_E
    return vctrl - vs - 2 * vt, vsp - vctrl - 2 * vt


# ---------------------------------------------------------------------------------------------
# Runs

def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


@dataclass
class Point:
    which: str                  # "corner" or "typical"
    lp: int
    band: int
    fine: int
    prop: int
    kind: str                   # sets the run length (RUN_S)
    vc: float = 0.0
    vs: float = 0.0
    result: dict = field(default_factory=dict)
    first: dict = field(default_factory=dict)     # the first run's result, when the point ran twice

    @property
    def name(self):
        return f"{self.which}_lp{self.lp}_b{self.band}_f{self.fine}_p{self.prop}"


@dataclass
class Setting:
    which: str
    header: Path
    vdd: float
    temp: float
    rfac: float
    cfac: float
    scale: float = 1.0          # run lengths, times RUN_S
    op: dict = field(default_factory=dict)   # bias_points(): {lp: {node: volts}}, the start's .ic


RUNS = []


def bits(point):
    levels = {"en": 1, "lp": point.lp, "rband0": RBAND & 1, "rband1": (RBAND >> 1) & 1}
    levels |= {f"band{i}": (point.band >> i) & 1 for i in range(BAND_BITS)}
    levels |= {f"fine{i}": (point.fine >> i) & 1 for i in range(FINE_BITS)}
    return levels | {"prop": point.prop}


def off_bit_ic(point, instance, temp_c):
    """.ic of the floating node of every off Csw bit, where its switch's leakage balances: the node
    swings with sw between about -d and vs - d; subthreshold leakage out of it while it is above
    0 V equals the reverse conduction into it below 0 V when exp(d / (n kT/q)) = 2, d = n kT/q ln 2
    (n = 1.3). A start at 0 V drifts there with ~100 ns at 105 C."""
    d = 1.3 * K_B * (temp_c + 273.15) / Q_E * math.log(2)
    nodes = [f"v({instance}.xdco.xcsw.b{name})={-d:.4f}" for name, level in bits(point).items()
             if level == 0 and (name.startswith("band") or name.startswith("fine") or name == "prop")]
    return ".ic " + " ".join(nodes) if nodes else "* no Csw bit is off"


def start_ic(point, instance, setting):
    """The .ic line that starts a run powered and biased: the three supply nodes at vdd, every code line
    (the driver's node and the line behind its 1 kohm) and the bank's lp inverter at its level, and
    the nodes of bias_r and freq_det at their operating point in the point's mode (setting.op).
    Under uic ngspice starts every capacitor, the devices' own too, from the node voltages that
    .ic gives and 0 V elsewhere, the supply nodes included: without these lines the code lines
    charge through 1 kohm into the bias cell's large gates, the bias comes up from 0 V in the
    wrong mode for ~0.2 ns, and the detector pulls vctrl down by 36-40 mV
    (docs/failures/tuning-start-kick.md)."""
    op = setting.op.get(point.lp) if setting.op else None
    if not op or any(name not in op for name in OP_NODES):
        raise BenchError(f"no operating point of bias_r and freq_det for {setting.which} lp {point.lp}")
    vdd = setting.vdd
    supplies = " ".join(f"v({node})={vdd:.4f}" for node in ("vdd_dco", "vdd_div", "vdd_buf"))
    levels = dict(bits(point)) | {"nsel": 0}
    codes = " ".join(f"v({instance}.{name}{end})={level * vdd:.4f}"
                     for name, level in levels.items() for end in ("_drv", ""))
    bank = f"v({instance}.xdco.xcsw.lpb)={(1 - point.lp) * vdd:.4f}"
    bias = " ".join(f"v({instance}.{OP_NODES[name]})={op[name]:.5f}" for name in OP_NODES)
    return f".ic {supplies} {codes} {bank} {bias}"     # one line: the template names its fields in comments


def vs_ic(vs):
    """The .ic of vs that starts it at vs: freq_det's CLb (CLB_SHARE of CL, to vdd) keeps its own
    ic (vs at CLB_VS_V) under uic and shares its charge with CLa at the first step, so vs starts at
    (1 - s) x + s CLB_VS_V for an .ic of x."""
    return (vs - CLB_SHARE * CLB_VS_V) / (1.0 - CLB_SHARE)


def tmax_of(point):
    """The largest time step of a point's run (TMAX_SWEEP_S for the kinds in SWEEP_KINDS)."""
    return TMAX_SWEEP_S if point.kind in SWEEP_KINDS else TMAX_S


def ic_a(point, setting):
    """@IC_A@, one .ic line (the template names its fields in comments): the off bits' floating
    nodes (off_bit_ic) and the bank's code gates holding the point's code (the code is static
    and upd is held, so they keep it)."""
    latches = bench_common.bank_latch_ic("xa.xdco.xcsw", bits(point), setting.vdd)
    off = off_bit_ic(point, "xa", setting.temp)
    return off + latches[len(".ic"):] if off.startswith(".ic ") else latches


def deck(a, setting, data):
    text = TEMPLATE.read_text()
    params = " ".join(f"c_{name}={level}" for name, level in bits(a).items())
    fields = {"HEADER": setting.header, "NETLIST": env("SIGNOFF_NETLIST"), "ROOT": ROOT, "CODES_A": params,
              "VC_A": f"{a.vc:.5f}", "VS_A": f"{vs_ic(a.vs):.5f}", "IC_A": ic_a(a, setting),
              "IC_START": start_ic(a, "xa", setting),
              "TSTOP": f"{RUN_S[a.kind] * setting.scale:.4g}", "TMAX": f"{tmax_of(a):.4g}", "DATA": data}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z_]+@", re.sub(r"(?m)^\*.*$", "", text)):
        raise BenchError("the deck template holds a field that the bench does not fill")
    return text


def simulate(a, setting):
    """One ngspice run of point a."""
    folder = Path(env("SIGNOFF_DIR"))
    name = a.name + ("_again" if a.first else "")
    path, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    data.unlink(missing_ok=True)
    path.write_text(deck(a, setting, data))
    stop = RUN_S[a.kind] * setting.scale
    try:
        done = spice_run.ngspice(path, log, spice_run.simulated(stop), cwd=folder)
    except spice_run.RunError as exc:
        raise BenchError(f"ngspice could not start on {path.name}: {exc}")
    text = done.text
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|singular matrix|no such vector|Timestep too small", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    if not data.exists():
        raise BenchError(f"ngspice wrote no data for {path.name}; see {log}")
    waves = read_waves(data)
    if waves["time"][-1] < stop * 0.999:
        raise BenchError(f"{path.name} stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s; see {log}")
    RUNS.append((path.name, len(waves["time"]), done.wall_s, done.cpu_s))
    try:
        a.result = measure(a, "xa", setting, waves, stop)
    except MeasureError as exc:
        raise BenchError(f"{path.name}: {exc} (waveforms kept in {data.name})")
    data.unlink()                                          # waveforms are not kept (tens of MB a run)


def read_waves(data):
    """The columns of a wrdata file (one time column, wr_singlescale), by vector name; a time that
    ngspice repeats at a breakpoint is kept once."""
    names = data.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(data, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or len(table) < 100 or names[0].lower() != "time":
        raise BenchError(f"{data.name} holds too few rows or a garbled header")
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 0))
    return {key.lower(): table[keep, i] for i, key in enumerate(names)}


def measure(point, inst, setting, waves, stop):
    """The figures of one point from its run's waves (instance inst of the deck)."""
    t, vdd = waves["time"], setting.vdd
    start = stop - (WINDOW_LONG_S if point.kind in LONG_WINDOW else WINDOW_S)
    rises = edges(t, waves[f"v({inst}.p0)"], vdd / 2)
    pattern = 4 if point.lp else 2
    f, settled, drift = settled_frequency(rises, start, stop, SETTLE_TOL, pattern)
    x = whole_periods(rises, start, stop, 2 * pattern)
    m = (t >= x[0]) & (t <= x[-1])

    def mean(key):
        return float(np.trapezoid(waves[key][m], t[m]) / (t[m][-1] - t[m][0]))

    vctrl, vs, vsp = mean(f"v({inst}.vctrl)"), mean(f"v({inst}.vs)"), mean(f"v({inst}.xdco.xdet.sp)")
    low, high = regulation_margins(vctrl, vs, vsp, setting.temp)
    result = {"f": f, "settled": settled, "drift": drift, "vctrl": vctrl, "vs": vs, "vsp": vsp,
              "vsw": mean(f"v({inst}.xdco.vsw)"), "margin_low": low, "margin_high": high,
              "regulated": low >= 0 and high >= 0,
              "vctrl_edges": float(np.mean(np.interp(x, t, waves[f"v({inst}.vctrl)"]))),
              "i_dco": -mean("i(vdd_dco)"), "i_div": -mean("i(vdd_div)"), "i_buf": -mean("i(vdd_buf)")}
    if point.kind.startswith("clock"):
        result["duty"], swing = duty_and_swing(t, waves["v(xa.clk_adc)"], vdd / 2, start, stop)
        result["swing_pct"] = 100.0 * swing / vdd
    return result


def run_all(jobs, retry=False):
    """Simulate the runs [(point, setting)], PARALLEL at a time; results go into the points. A point
    whose window had not settled (still drifting by more than SETTLE_TOL) is run once more, preset
    from where its first run ended (vctrl at the ring's edges and vs over its window): that start
    is within a fraction of a mV, where the estimate was within a few mV."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for job in [pool.submit(simulate, point, setting) for point, setting in jobs]:
            job.result()
        again = [(p, s) for p, s in jobs if retry and not p.result["settled"]]
        for p, _ in again:
            p.first = dict(p.result)
            p.vc, p.vs = p.result["vctrl_edges"], p.result["vs"]
        for job in [pool.submit(simulate, point, setting) for point, setting in again]:
            job.result()


# ---------------------------------------------------------------------------------------------
# Estimates that start each run near its operating point (they set run lengths, not figures)

def c_nominal(band, fine):
    return C_REF_FF + BAND_FF * (band - 2) + LSB_FF * (fine - 600)


def vctrl_4g(process, temp_c):
    """The first estimate of vctrl at 4 GHz (at the ring's edges) at a process and temperature."""
    temps, volts = zip(*VCTRL_4G_TT_V)
    return float(np.polyval(np.polyfit(temps, volts, 2), temp_c)) + VCTRL_PROCESS_V.get(process, 0.0)


class Estimate:
    """Period linear in the nominal Csw (from the lp 0 prop 0 points); vctrl (at the ring's edges)
    interpolated in f between the two nearest points seen; vs from the points seen, per mode."""

    def __init__(self, vsw, process, temp_c):
        self.vs = {lp: v + VS_ABOVE_VSW_V for lp, v in vsw.items()}
        self.t_fit = None
        self.seen = []
        self.scale = 1.0
        self.vc_4g = vctrl_4g(process, temp_c)

    def learn(self, points):
        done = [p for p in points if p.result and p.lp == 0 and p.prop == 0]
        c = np.array([c_nominal(p.band, p.fine) for p in done])
        if len(done) >= 2 and np.ptp(c) > 0:
            self.t_fit = np.polyfit(c, np.array([1 / p.result["f"] for p in done]), 1)
        self.seen = sorted({(p.result["f"], p.result["vctrl_edges"]) for p in points if p.result})
        for lp in (0, 1):
            vs = [p.result["vs"] for p in points if p.result and p.lp == lp]
            if vs:
                self.vs[lp] = float(np.mean(vs))

    def frequency(self, band, fine):
        if self.t_fit is not None:
            return 1.0 / np.polyval(self.t_fit, c_nominal(band, fine))
        return F_KDCO_HZ * c_nominal(2, 600) / c_nominal(band, fine) / self.scale

    def vctrl(self, f):
        if not self.seen:
            return self.vc_4g + VCTRL_SLOPE_V_PER_HZ * (f - F_KDCO_HZ)
        fs = np.array([p[0] for p in self.seen])
        near = [self.seen[i] for i in np.argsort(np.abs(fs - f))[:2]]
        if len(near) < 2 or abs(near[1][0] - near[0][0]) < 1e6:
            return near[0][1] + VCTRL_SLOPE_V_PER_HZ * (f - near[0][0])
        (f1, v1), (f2, v2) = near
        return v1 + (v2 - v1) / (f2 - f1) * (f - f1)

    def preset(self, point):
        f = self.frequency(point.band, point.fine)
        point.vc = self.vctrl(f)
        point.vs = self.vs[point.lp]
        if point.kind in ("sweep", "clock") and f < SLOW_HZ:
            point.kind += "_slow"
        return point


def prop_share(point, setting):
    """The prop unit's share of Csw_eff at a closed-loop point: the ratio, less 1, of the charge
    that two Csw banks (prop 1 and prop 0, the point's other codes) draw from the point's vs when
    switched at its frequency (benches/tuning_prop.sp)."""
    folder = Path(env("SIGNOFF_DIR"))
    name = f"{point.name}_prop_unit"
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    levels = {k: v for k, v in bits(point).items() if k not in ("en", "rband0", "rband1", "prop")}
    codes = (".param " + " ".join(f"c_{k}={v}" for k, v in levels.items())
             + f" vs_bank={point.result['vs']:.5f} t_ck={1 / point.result['f']:.6e}")
    text = PROP_TEMPLATE.read_text()
    for key, value in {"HEADER": setting.header, "NETLIST": env("SIGNOFF_NETLIST"), "CODES": codes}.items():
        text = text.replace(f"@{key}@", str(value))
    path.write_text(text)
    try:
        # benches/tuning_prop.sp runs 32 periods of t_ck
        done = spice_run.ngspice(path, log, "2 Csw banks switched for 32 periods, "
                                 + spice_run.simulated(32 / point.result["f"]), cwd=folder)
    except spice_run.RunError as exc:
        raise BenchError(f"the prop-unit run {path.name} failed: {exc}")
    bad = [line for line in done.text.split("\n") if re.search(r"^\s*(Error|ERROR|Fatal)\b|failed!|simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"the prop-unit run {path.name} failed: {bad[:2]}; see {log}")
    RUNS.append((path.name, 0, done.wall_s, done.cpu_s))
    # the charges q_a and q_b, each once and finite, prop 1 drawing more (the model bench's reading)
    return bench_common.prop_share_from_log(done.stdout, path.name, BenchError)


def prop_twin(point, setting):
    """The prop-1 row of a closed-loop point: its period times (1 + the prop unit's share)."""
    share = prop_share(point, setting)
    twin = Point(point.which, point.lp, point.band, point.fine, 1, "prop_derived", point.vc, point.vs)
    twin.result = {"f": point.result["f"] / (1.0 + share), "vctrl": point.result["vctrl"], "share": share}
    return twin


# The nodes of bias_r and freq_det that the operating point gives to each run's .ic (start_ic), by
# their names in the operating point's deck (bias_r as x1, freq_det as x2) and in the tuning deck
OP_NODES = {"vr": "xdco.vr", "vsw": "xdco.vsw", "vgp": "xdco.vgp", "vgn": "xdco.vgn",
            "x1.r1": "xdco.xbias.r1", "x1.m1": "xdco.xbias.m1", "x1.m2": "xdco.xbias.m2",
            "x1.h1": "xdco.xbias.h1", "x1.h2": "xdco.xbias.h2", "x1.enb": "xdco.xbias.enb",
            "x1.lpb": "xdco.xbias.lpb", "x2.m0": "xdco.xdet.m0", "x2.sp": "xdco.xdet.sp",
            "x2.enb": "xdco.xdet.enb"}
OP_VS_V = 0.13             # vs held at the middle of its range in the operating point (it sets only
                           # Nm1's current into the source that holds vs, none of the nodes read)


def bias_points(setting, vctrl):
    """The operating point of bias_r and freq_det in both modes (a DC run: en high, lp 0 and 1;
    vctrl held at this setting's estimate and vs at OP_VS_V by sources, the ring and the bank
    left out): {lp: {node: volts}} for the nodes in OP_NODES. vsw sets the estimate of vs; the
    others start each run at its operating point (start_ic)."""
    folder = Path(env("SIGNOFF_DIR"))
    path, log = folder / f"{setting.which}_bias_op.sp", folder / f"{setting.which}_bias_op.log"
    probes = "print " + " ".join(f"v({node})" for node in OP_NODES)
    path.write_text("\n".join([
        f"* bias_r and freq_det operating point, {setting.which}", f'.include "{setting.header}"',
        f'.include "{env("SIGNOFF_NETLIST")}"', "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vlp lp 0 0",
        f"Vvc vctrl 0 {vctrl:.5f}", f"Vvs vs 0 {OP_VS_V}",
        "X1 vdd 0 en lp vr vsw vgp vgn bias_r", "X2 vdd 0 en lp vgp vgn vs vctrl freq_det",
        # alter takes a number: the corner's supply is written in
        ".control", "op", probes, f"alter vlp dc = {setting.vdd}", "op", probes, ".endc", ".end", ""]))
    try:
        done = spice_run.ngspice(path, log, "2 operating points", cwd=folder)
    except spice_run.RunError as exc:
        raise BenchError(f"the bias operating point of {setting.which} failed: {exc}")
    RUNS.append((path.name, 0, done.wall_s, done.cpu_s))
    return read_op(done.stdout, done.returncode, f"the bias operating point of {setting.which} (see {log})")


def read_op(stdout, returncode, what):
    """{lp: {node: volts}} from the two operating points' printed lines (lp 0 first): every node of
    OP_NODES once in each, finite."""
    values = {}
    for name, value in re.findall(r"(?m)^v\((\S+)\) = (\S+)\s*$", stdout):
        values.setdefault(name, []).append(value)
    try:
        got = {name: [float(x) for x in values.get(name, [])] for name in OP_NODES}
    except ValueError:
        raise BenchError(f"{what} printed a value that is not a number")
    if returncode != 0 or any(len(v) != 2 or not all(math.isfinite(x) for x in v) for v in got.values()):
        raise BenchError(f"{what} failed or did not print every node twice")
    return {lp: {name: v[lp] for name, v in got.items()} for lp in (0, 1)}


def band_for_4ghz(est):
    """The band whose estimated code for 4 GHz lies nearest mid-range."""
    best = None
    for band in range(BANDS):
        fa, fb = est.frequency(band, 0), est.frequency(band, FINE_MAX)
        code = (1 / F_KDCO_HZ - 1 / fa) / ((1 / fb - 1 / fa) / FINE_MAX)
        if best is None or abs(code - FINE_MAX / 2) < best[0]:
            best = (abs(code - FINE_MAX / 2), band)
    return best[1]


def four_ghz_band(points):
    """The band whose code for 4 GHz lies nearest mid-range, from the lp 0 prop 0 points at fine 0
    and FINE_MAX; None when none holds 4 GHz."""
    ends = {}
    for p in points:
        if p.result and p.lp == 0 and p.prop == 0 and p.fine in (0, FINE_MAX):
            ends.setdefault(p.band, {})[p.fine] = p.result["f"]
    pairs = {b: ((0, e[0]), (FINE_MAX, e[FINE_MAX])) for b, e in ends.items() if len(e) == 2}
    found = code_for(F_KDCO_HZ, pairs) if pairs else None
    return None if found is None else found[0]


def params_read_here(corner, temp_c, limits=LIMITS):
    """True where model/make_params.py reads this run's low-power and prop-1 rows: it takes the run
    at the corner's own temperature (the locked limits' corner) where the tuning rows run there (ss
    at 105 C, ff at -40 C), and interpolates between the rows' temperatures where they do not (tt
    at 25 C: both ends read). Elsewhere (ss -40 C, ff 105 C) those rows are a record no figure or
    parameter reads, and their runs (the low-power mode's two points and the four prop decks)
    are not made. A limits file that can't be read, or a corner it does not name, fails."""
    try:
        data = tomllib.loads(Path(limits).read_text())
        own = {c["name"]: float(c["temp"]) for c in data["corner"]}[corner]
        temps = set()
        for row in data.get("spec", []):
            if str(row.get("figure", "")).startswith("tuning."):
                at = row.get("at", {}).get("temp", own)
                temps |= {float(t) for t in (at if isinstance(at, list) else [at])}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise BenchError(f"{limits} gives no corner temperature or tuning rows for {corner!r}: {error!r}")
    if not temps:
        raise BenchError(f"{limits} holds no tuning row")
    return own not in temps or math.isclose(temp_c, own, abs_tol=1e-9)


def corner_setting():
    return Setting("corner", Path(env("SIGNOFF_HEADER")), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP")),
                   float(env("SIGNOFF_RFAC")), float(env("SIGNOFF_CFAC")), RUN_SCALE.get(env("SIGNOFF_PROCESS"), 1.0))


def typical_setting():
    folder = Path(env("SIGNOFF_DIR"))
    header = folder / "typical_header.spice"
    header.write_text("\n".join([
        "* the typical corner that the fine gain is judged against: TT models, 0.70 V, 25 C, nominal passives",
        f".include {env('PDK_ROOT')}/asap7/models/ngspice/7nm_TT.pm",
        ".option seed=1", f".temp {TYPICAL['temp']:g}", f".param vdd={TYPICAL['vdd']:g}",
        f".param rfac={TYPICAL['rfac']:g} cfac={TYPICAL['cfac']:g} cwire={env('SIGNOFF_CWIRE')}", ""]))
    return Setting("typical", header, TYPICAL["vdd"], TYPICAL["temp"], TYPICAL["rfac"], TYPICAL["cfac"])


def main():
    folder = Path(env("SIGNOFF_DIR"))
    corner, typical = corner_setting(), typical_setting()
    began = time.monotonic()
    typical.op = bias_points(typical, vctrl_4g(TYPICAL["process"], typical.temp))
    corner.op = bias_points(corner, vctrl_4g(env("SIGNOFF_PROCESS"), corner.temp))
    est_t = Estimate({lp: op["vsw"] for lp, op in typical.op.items()}, TYPICAL["process"], typical.temp)
    est_c = Estimate({lp: op["vsw"] for lp, op in corner.op.items()}, env("SIGNOFF_PROCESS"), corner.temp)
    est_c.scale = corner.rfac * corner.cfac

    # 1. The typical reference (band 2 at fine 0 and FINE_MAX), and the corner's estimated 4 GHz
    #    band at the same codes.
    typ = [est_t.preset(Point("typical", 0, 2, c, 0, "typical")) for c in (0, FINE_MAX)]
    b4 = band_for_4ghz(est_c)
    anchors = [est_c.preset(Point("corner", 0, b4, c, 0, "anchor")) for c in (0, FINE_MAX)]
    run_all([(p, typical) for p in typ] + [(p, corner) for p in anchors], retry=True)
    if four_ghz_band(typ) != 2:
        raise BenchError("4 GHz does not lie in band 2 at the typical corner, which the reference assumes")
    points = list(anchors)
    est_c.learn(points)
    if four_ghz_band(points) is None:
        # the first estimate missed the band: the two points measured set it
        b4 = band_for_4ghz(est_c)
        anchors = [est_c.preset(Point("corner", 0, b4, c, 0, "anchor")) for c in (0, FINE_MAX)]
        run_all([(p, corner) for p in anchors], retry=True)
        points += anchors
        est_c.learn(points)
        if four_ghz_band(points) != b4:
            raise BenchError("no band of this corner holds 4 GHz within its fine range")

    # 2. The low-power mode at the same codes (where make_params reads them: params_read_here).
    record = params_read_here(env("SIGNOFF_CORNER"), corner.temp)
    lp1 = [est_c.preset(Point("corner", 1, b4, c, 0, "lp1")) for c in (0, FINE_MAX)] if record else []
    # 3. The rest of the sweep, nearest to 4 GHz first (each estimate leans on the points nearest it).
    done = {(p.band, p.fine) for p in points if p.lp == 0 and p.prop == 0}
    rest = [Point("corner", 0, b, c, 0, "sweep") for b in range(BANDS) for c in (0, FINE_MAX) if (b, c) not in done]
    rest.sort(key=lambda p: abs(math.log(est_c.frequency(p.band, p.fine) / F_KDCO_HZ)))
    run_all([(p, corner) for p in lp1])
    points += lp1
    # the prop unit at the four points: its share of Csw, and the prop-1 rows derived from it
    twins = [prop_twin(p, corner) for p in anchors + lp1] if record else []
    while rest:
        batch, rest = rest[:PARALLEL], rest[PARALLEL:]
        run_all([(est_c.preset(p), corner) for p in batch])
        points += batch
        est_c.learn(points)

    sweep = [p for p in points if p.lp == 0 and p.prop == 0]
    f_fast = {p.band: p.result["f"] for p in sweep if p.fine == 0}
    f_slow = {p.band: p.result["f"] for p in sweep if p.fine == FINE_MAX}
    ends = {b: ((0, f_fast[b]), (FINE_MAX, f_slow[b])) for b in range(BANDS)}

    # 4. The output clock at 3.0 and 5.0 GHz.
    clocks = []
    for f_target in F_CLOCK_HZ:
        found = code_for(f_target, ends)
        if found is None:
            raise BenchError(f"no band holds {f_target / 1e9:.1f} GHz at this corner")
        clocks.append(est_c.preset(Point("corner", 0, found[0], found[1], 0, "clock")))
    run_all([(p, corner) for p in clocks])
    points += clocks

    # Figures.
    regulated = [p for p in sweep if p.result["regulated"]]
    unsettled = [f"{p.name} ({p.result['drift']:+.2%})" for p in points + typ if not p.result["settled"]]
    again = [p for p in points + typ if p.first]
    if again:
        print(f"tuning bench: run again from their own end state: {[p.name for p in again]}", file=sys.stderr)
    if unsettled:
        print(f"tuning bench: not settled within {SETTLE_TOL:.1%} over the window: {unsettled}", file=sys.stderr)
    for band, code in ((BANDS - 1, FINE_MAX), (0, 0)):
        end = [p for p in sweep if (p.band, p.fine) == (band, code)][0]
        if not end.result["regulated"]:
            print(f"tuning bench: {end.name} is not in regulation (vctrl headroom {end.result['margin_low']:.4f} V, "
                  f"{end.result['margin_high']:.4f} V); the range is read from the points that are", file=sys.stderr)
    f_low = min((p.result["f"] for p in regulated), default=float("nan"))
    f_high = max((p.result["f"] for p in regulated), default=float("nan"))
    overlap = overlap_min_pct(f_fast, f_slow)
    tf_c = period_slope(0, f_fast[b4], FINE_MAX, f_slow[b4])
    t_ends = {p.fine: p.result["f"] for p in typ}
    tf_t = period_slope(0, t_ends[0], FINE_MAX, t_ends[FINE_MAX])
    dev = kdco_dev_pct(tf_c, tf_t)
    swing = min(p.result["swing_pct"] for p in clocks)
    duty = worst_duty([p.result["duty"] for p in clocks])

    write_records(folder, corner, points, typ, twins)
    notes = [f"bench wall seconds {time.monotonic() - began:.1f}",
             f"4 GHz band {b4}; fine gain at 4 GHz {kdco_hz(F_KDCO_HZ, tf_c) / 1e6:.4f} MHz/LSB here, "
             f"{kdco_hz(F_KDCO_HZ, tf_t) / 1e6:.4f} MHz/LSB typical"]
    band, code = code_for(F_KDCO_HZ, {b4: ends[b4]})
    w = code / FINE_MAX
    a0, a1 = anchors
    notes.append(f"4 GHz (lp 0, prop 0) at band {band} fine {code}: vctrl {a0.result['vctrl'] + w * (a1.result['vctrl'] - a0.result['vctrl']):.4f} V, "
                 f"vs {a0.result['vs'] + w * (a1.result['vs'] - a0.result['vs']):.4f} V (interpolated from fine 0 and {FINE_MAX})")
    every = [p for p in points if p.which == "corner"]
    low = min(every, key=lambda p: p.result["margin_low"])
    high = min(every, key=lambda p: p.result["margin_high"])
    notes.append(f"least vctrl headroom: {low.result['margin_low'] * 1e3:.1f} mV above vs + 2kT/q at {low.name}, "
                 f"{high.result['margin_high'] * 1e3:.1f} mV below vdd - VR - 2kT/q at {high.name}; "
                 f"{len(regulated)} of {len(sweep)} sweep points in regulation")
    if not record:
        notes.append("no low-power or prop-unit runs here: model/make_params.py reads this corner's run at its own "
                     "temperature (params_read_here)")
    for p, q in zip(anchors + lp1, twins):
        notes.append(f"prop unit lp {p.lp} band {p.band} fine {p.fine}: {q.result['share'] * 100:.5f} % of Csw, "
                     f"{(1 / q.result['f'] - 1 / p.result['f']) * 1e12:+.5f} ps, {(q.result['f'] - p.result['f']) / 1e6:+.4f} MHz "
                     f"at {p.result['f'] / 1e9:.4f} GHz")
    spice_run.write_record(folder / "tuning_runs.txt", ["deck", "time_points"], RUNS,
                           "one ngspice run a line, one thread each, up to TUNING_PARALLEL at once; cpu_s its "
                           "user + system seconds", notes)

    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.3f}")
    print(f"kdco_dev_pct = {dev:.3f}")
    print(f"out_swing_pct = {swing:.3f}")
    print(f"out_duty_pct = {duty:.3f}")


def write_records(folder, corner, points, typ, twins):
    with open(folder / "dco_table.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["which", "temp_c", "lp", "band", "fine", "prop", "f_hz", "vctrl_v"])
        for p in typ + [p for p in points if not p.kind.startswith("clock")] + twins:
            temp = TYPICAL["temp"] if p.which == "typical" else corner.temp
            out.writerow([p.which, f"{temp:g}", p.lp, p.band, p.fine, p.prop, f"{p.result['f']:.7e}", f"{p.result['vctrl']:.5f}"])
    keys = ["f", "vctrl", "vctrl_edges", "vs", "vsw", "vsp", "margin_low", "margin_high", "regulated", "settled", "drift",
            "i_dco", "i_div", "i_buf", "duty", "swing_pct", "share"]
    with open(folder / "tuning_points.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["which", "kind", "lp", "band", "fine", "prop", "preset_vctrl", "preset_vs", *keys,
                      "first_run_f", "first_run_drift"])
        for p in typ + points + twins:
            out.writerow([p.which, p.kind, p.lp, p.band, p.fine, p.prop, f"{p.vc:.5f}", f"{p.vs:.5f}",
                          *[(f"{p.result[k]:.7g}" if isinstance(p.result.get(k), float) else p.result.get(k, "")) for k in keys],
                          f"{p.first['f']:.7g}" if p.first else "", f"{p.first['drift']:.4g}" if p.first else ""])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, ValueError, KeyError) as exc:
        print(f"tuning bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
