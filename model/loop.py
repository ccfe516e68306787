#!/usr/bin/env python3
"""Loop model of oscsampclk: a discrete-time phase-domain model of the bang-bang PLL, one step a
reference cycle, and its linearised form.

Reference: T. Jang et al., "A Noise Reconfigurable All-Digital Phase-Locked Loop Using a Switched
Capacitor-Based Frequency-Locked Loop and a Noise Detector", IEEE JSSC, Jan. 2018 (the paper),
Section II-C (eq. (18)) and Section IV-B (eq. (39) to (49)).

State and units: times in ps; e[k] = t_fb[k] - t_ref[k] is the phase error at the detector's
inputs at reference edge k (e > 0: the feedback lags; the detector then says up = 1, speed up).

The DCO. Its period follows the code, linear in it (model/params/<corner>.txt's parameters, per mode lp and
band):
    P_code = t0[lp][band] + fine * tfine[lp][band] + prop * tprop[lp]                   (1)
The FLL makes the actual period P(t) follow P_code as a first-order lag of its closed-loop
bandwidth f_fll (the paper, Section II-C: "the closed-loop transfer function of the FLL is
simplified to a first-order system"):
    dP/dt = 2 pi f_fll (P_code - P)                                                      (2)
The feedback edge comes N DCO periods after the last, so over reference cycle k
    e[k+1] = e[k] + N * mean(P over the cycle) - T_ref + w[k]                           (3)
with w[k] ~ Normal(0, jitter_ref^2): the DCO's random phase wander per reference cycle, taken from
the noise budget (model/budget.py, an estimate), a random walk.

The detector: up[k] = 1 if e[k] + offset > 0, else 0; within |e[k] + offset| < meta (the
metastability window's half-width) the decision is a fair coin (seeded).

Latency: every register of the loop acts on the falling edge of the reference (T_ref/2 after the
compared rising edges), and in the transistor loop d_cosim's output adds 0.3 to 1.2 ns (D_OUT_PS,
750 ps); the Csw bank then captures the fine and prop code whole, only in its discharge phase
(CAPTURE_PHI: 2 to 3 periods of the fout/2 clock phi, 2.5 on average, 1.25 ns at 4 GHz). So the
code decided at edge k acts from
    L = T_ref/2 + d_out + CAPTURE_PHI * 2 / f0 = m T_ref + tau,   m = 0 or 1, 0 <= tau < T_ref   (L)
after edge k (f0 = N f_ref, the model's own DCO frequency, `LoopModel.f0_hz`; 4000 ps at 4 GHz,
where m = 1 and tau = 0): m = 0, over cycle k the DCO runs on the code of edge k-1 until tau and
on that of edge k after it; m = 1 (a latency of a cycle or more, a one-cycle pipeline of the
code), over cycle k it runs on the code of edge k-2 until tau and on that of edge k-1 after it;
both through the lag (2). Only 0 <= L < 2 T_ref is modelled: a latency of two reference cycles or
more, or below zero, is refused with an error (check_latency), at the model's construction and
again wherever the model runs (latency_split). The proportional path (the sign of kp and prop)
acts at the edge of its decision; the integral path (acc -+ ki) and the gears take the decision
one edge later (int_delay = 1): rtl/oscsampclk_ctrl.sv gives every reader of sgn but the loop
filter's last mux the decision register sgn_q, the decision of the edge before. So in (4) the
integral term is g_i z^-1 / (1 - z^-1), and `Dlf` steps its integral on the decision before.

The loop filter: `Dlf`, bit-true to rtl/dlf.sv (tests/test_model.py compares every output code with
the Verilog in Icarus on the same sgn sequences, with the RTL's five acquisition gears and with one,
which is the earlier single-shift filter).

The linearised loop (eq. (18) in discrete form). With the detector's gain K_PD = G /
sqrt(2 pi sigma^2) (eq. (40)), the proportional path's period step g_p = kp tfine + tprop / 2 (ps
per decision; prop = !up toggles about its mean, so a decision moves the period by half a prop
unit) and the integral path's g_i = (ki / 2^FRAC_W) tfine, the code's period deviation is
c[k] = -K_PD (g_p e[k] + g_i sum_{j<k} e[j]) (the integral one edge late, int_delay = 1). The
code acting is c delayed by the pipeline, C_a(z) = z^-m C(z) (L). Solving (2) over the two parts
of a cycle gives the period's integral over cycle k as C_a(z) H_S(z), with E1 = exp(-w tau),
E2 = exp(-w (T - tau)):
    X(z)  = C_a [(1 - E2) + E2 (1 - E1) z^-1] / (z - E1 E2)
    H_S   = z^-1 [tau - (1 - E1)/w + (1 - E1)(1 - E2)/w] + [(T - tau) - (1 - E2)/w]
            + X/C_a [(1 - E1)/w + E1 (1 - E2)/w]
    OL(z) = K_PD (g_p + g_i z^-1 / (1 - z^-1)) z^-m H_S(z) / (P0 (z - 1))                 (4)
(P0 = T_ref / N). With no lag and no latency (4) is K_PD g_p N / (z - 1), whose unity-gain
frequency is the paper's eq. (40), f_u = T_ref K_DCO K_P K_PD / (2 pi N) with K_DCO K_P T_ref^2 / N
= N g_p (the step in time a cycle). The bandwidth printed is |OL| = 1 of (4).

Jitter (an estimate): the rms of the output's time error over 100 kHz to 100 MHz. Two ways, which
must agree: (a) the time series of this model with its noise on (w[k] and the detector's
quantisation as they happen), the output's time error sampled once a reference cycle, its
spectrum integrated over the band (`series_jitter`); (b) the linearised loop with the bang-bang
gain and the DCO's spectrum (model/budget.py `pll_budget`). The figure printed by the model bench
is (b), which also holds the ring's and the FLL's spectral shape; (a) checks it.

design(): the tracking gains. See its docstring for the reasoning and the numbers.
"""

import math
import multiprocessing
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

FINE_W = 10
FRAC_W = 8
KP_W = 6
KI_W = 10
GEAR_W = 10
FLIP_W = 8
GEARS = 5                  # rtl/dlf.sv's acquisition gears (gears = 1: one acquisition gear, the earlier filter)
FINE_MAX = 2 ** FINE_W - 1
ACC_MAX = FINE_MAX * 2 ** FRAC_W
F_REF_HZ = 250e6
T_REF_PS = 1e12 / F_REF_HZ
T_FALL_PS = T_REF_PS / 2
D_OUT_PS = 750.0            # d_cosim's output delay in the transistor loop, 0.3 to 1.2 ns: its middle
# The Csw bank's capture of the codes, in periods of phi (the bank's fout/2 clock, 2 / f_DCO a
# period). The logic toggles a flag `upd` at every falling edge of the reference with the codes;
# the bank passes it through two flip-flops clocked by phi and loads the eleven bits (fine and
# prop) in one discharge phase; the new word acts on the DCO from the charging phase after the
# load. From the flag's edge to the word acting: the wait for the synchroniser's first edge (0 to
# 1 phi period, uniform over the update's phase against phi), one phi period for its second
# stage, then the load and the next charging phase: 2 to 3 phi periods, 2.5 on average (one more
# with a metastable first stage, which the model does not take). 1.25 ns at 4 GHz.
CAPTURE_PHI = 2.5
BANDS = 8

PARAM_KEYS = (["corner", "temp_c"]
              + [f"t0_ps_lp{lp}_band{b}" for lp in (0, 1) for b in range(BANDS)]
              + [f"tfine_ps_lp{lp}_band{b}" for lp in (0, 1) for b in range(BANDS)]
              + [f"tprop_ps_lp{lp}" for lp in (0, 1)]
              + [f"fll_bw_hz_lp{lp}" for lp in (0, 1)]
              + ["pfd_offset_ps", "pfd_meta_ps", "div_delay_ps"]
              + [f"jitter_ref_ps_lp{lp}" for lp in (0, 1)])


class ParamsError(ValueError):
    pass


def check_latency(latency_ps, t_ref_ps):
    """The model holds a latency below two reference cycles: the code decided at edge k acts from
    latency_ps after it, before edge k + 2 (latency = m T_ref + tau, m = 0 or 1: the code acts from
    tau into cycle k + m, the two parts tau and T - tau of (2) and (4), with m cycles of pipeline).
    A latency of two cycles or more (or below zero) is refused with ValueError: the model has one
    cycle of pipeline at most. Returns latency_ps."""
    if not (math.isfinite(latency_ps) and math.isfinite(t_ref_ps) and t_ref_ps > 0):
        raise ValueError(f"latency {latency_ps} ps, reference period {t_ref_ps} ps: not finite and positive")
    if not 0 <= latency_ps < 2 * t_ref_ps:
        raise ValueError(f"a latency of {latency_ps:.1f} ps is outside 0 to two reference cycles "
                         f"({2 * t_ref_ps:.1f} ps): the loop model holds a decision that acts within the "
                         f"cycle after it or the one after that only, not a latency of two cycles or more")
    return latency_ps


def latency_split(latency_ps, t_ref_ps):
    """(m, tau) of (L): latency_ps = m t_ref_ps + tau with m = 0 or 1 (the cycles of pipeline of
    the code) and 0 <= tau < t_ref_ps (when in the cycle the code acts), after check_latency."""
    latency_ps = check_latency(latency_ps, t_ref_ps)
    m = 1 if latency_ps >= t_ref_ps else 0
    return m, latency_ps - m * t_ref_ps


def default_latency_ps(f0_hz, t_ref_ps=T_REF_PS):
    """The latency (L) from the compared edge to the code acting: the falling edge of the reference
    (t_ref_ps / 2, T_FALL_PS at 250 MHz), d_cosim's output (D_OUT_PS) and the Csw bank's capture
    (CAPTURE_PHI periods of phi, 2 / f0_hz each). 4000 ps at 4 GHz."""
    if not (math.isfinite(f0_hz) and f0_hz > 0):
        raise ValueError(f"DCO frequency {f0_hz} Hz: not finite and positive")
    return t_ref_ps / 2 + D_OUT_PS + CAPTURE_PHI * 2e12 / f0_hz


def read_key_values(path, error, garbled, repeated, keys=None, more_words=False):
    """The `key value` lines of a text file ({key: value}, both strings), blank lines and `#`
    comments passed over: model/params/<corner>.txt (read_params), model/params/logic_power.txt
    (scripts/logic_power.py) and the benches' files that model/make_params.py reads. A line that is
    not two words (with more_words: fewer than two; the words after the value are passed over), or
    whose key is not one of keys (when given), raises error(garbled), a key seen before
    error(repeated), each message a str.format template of where (path:line), raw (the line) and
    key. The caller checks that the file is there and which keys are missing."""
    values = {}
    for lineno, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        where = f"{path}:{lineno}"
        if (len(parts) < 2 if more_words else len(parts) != 2) or (keys is not None and parts[0] not in keys):
            raise error(garbled.format(where=where, raw=raw, key=parts[0]))
        key, value = parts[:2]
        if key in values:
            raise error(repeated.format(where=where, raw=raw, key=key))
        values[key] = value
    return values


def read_params(path):
    """model/params/<corner>.txt (PARAM_KEYS above): `key value` a line, `#` comments. A missing
    file, a garbled line, a repeated or missing key, or a value that is not a finite number (but for
    corner) is fatal."""
    path = Path(path)
    if not path.exists():
        raise ParamsError(f"parameter file {path} is missing")
    values = read_key_values(path, ParamsError, "{where} is not `key value`: {raw!r}", "{where} repeats key {key}")
    missing = [k for k in PARAM_KEYS if k not in values]
    if missing:
        raise ParamsError(f"{path} lacks {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    out = {}
    for key, value in values.items():
        if key == "corner":
            if value not in ("tt", "ss", "ff"):
                raise ParamsError(f"{path}: corner {value!r} is not tt, ss or ff")
            out[key] = value
            continue
        try:
            number = float(value)
        except ValueError:
            raise ParamsError(f"{path}: {key} = {value!r} is not a number")
        if not math.isfinite(number):
            raise ParamsError(f"{path}: {key} = {value!r} is not finite")
        out[key] = number
    for lp in (0, 1):
        for b in range(BANDS):
            if out[f"t0_ps_lp{lp}_band{b}"] <= 0 or out[f"tfine_ps_lp{lp}_band{b}"] <= 0:
                raise ParamsError(f"{path}: band {b} lp {lp} has a non-positive period or fine step")
        if out[f"tprop_ps_lp{lp}"] <= 0 or out[f"fll_bw_hz_lp{lp}"] <= 0 or out[f"jitter_ref_ps_lp{lp}"] < 0:
            raise ParamsError(f"{path}: lp {lp} has a non-positive prop step, FLL bandwidth or jitter")
    return out


# ------------------------------------------------------------------------------------------------
# The loop filter, bit-true to rtl/dlf.sv
class Dlf:
    """The loop filter, bit-true to rtl/dlf.sv. Per active edge, with now = sgn of this edge and up
    = the decision that the integral takes (see Latency below):
      ki, kp     = ki1, kp1 in the tracking gear (gear == GEARS), else max(ki0 >> gear, ki1),
                   max(kp0 >> gear, kp1): acquisition gears 0 .. GEARS-1 each halve the gains
      acc'       = clamp(acc -+ ki, 0, ACC_MAX)
      {c, ds'}   = ds + acc'[FRAC_W-1:0] (dsm_en; else c = 0, ds' = 0)
      integ      = min((acc' >> FRAC_W) + c, FINE_MAX);  fine = clamp(integ -+ kp, 0, FINE_MAX)
                   with the sign of now
      prop       = !now
      cnt, flips = the cycles and reversals in this gear (saturating at 10 and 8 bits); the gear
                   steps up after the edge that makes cnt' >= gear0_cycles or flips' >= gear_flips
                   (a gear of 0 cycles or 0 reversals: tracking from the start).
      boost      step(up, boost=True): this edge is the first of gear g_boost = boost_gear (gears
                 when boost_gear >= gears or the schedule starts in tracking): its own update uses
                 g_boost's gains, cnt and flips restart from 0 at it (cnt' = 1, flips' = the
                 edge's reversal), the integral and the last decision are kept, and the halving
                 schedule runs from there (rtl/dlf.sv's boost_i; rtl/startup_seq.sv drives it while
                 locked when a run first exceeds run_boost). simulate() passes boost = False: the
                 model has no lock detector.
    With gears = 1 this is the earlier filter (one acquisition gear, then tracking); rtl/dlf.sv has
    GEARS = 5. The lock detector reads acc' >> FRAC_W (`integ_acc`); `gear` reports 1 when
    tracking (rtl/dlf.sv's gear_o).
    Latency (delay = 1, the default: rtl/oscsampclk_ctrl.sv's wiring): the sign of the
    proportional step (fine's -+kp and prop = !up) is the decision of this edge (rtl/dlf.sv's
    up_now_i, the last mux), while the integral, the delta-sigma and the gears (acc -+ ki, the
    reversal counted) take the decision of the edge before (up_i = sgn_q, the decision register;
    0 at reset and at the first step, as the register reads at the preset's edges in
    tests/cases/dlf_driver.sv). delay = 0: one decision for both (rtl/dlf.sv with up_i =
    up_now_i, as tests/cases/dlf_tb.sv drives it)."""

    def __init__(self, kp0, kp1, ki0, ki1, gear_flips, gear0_cycles, dsm_en, fine_preset, gears=None,
                 boost_gear=2, delay=1):
        if delay not in (0, 1):
            raise ValueError(f"delay = {delay}: the integral path's latency is 0 or 1 edge")
        self.delay = delay
        self.up_q = 0
        for name, v, w in (("kp0", kp0, KP_W), ("kp1", kp1, KP_W), ("ki0", ki0, KI_W), ("ki1", ki1, KI_W)):
            if not 0 <= v < 2 ** w:
                raise ValueError(f"{name} = {v} does not fit in {w} bits")
        if not 0 <= fine_preset <= FINE_MAX:
            raise ValueError(f"fine_preset {fine_preset} is outside 0..{FINE_MAX}")
        self.gears = GEARS if gears is None else gears
        if not 0 <= boost_gear <= 7:
            raise ValueError(f"boost_gear = {boost_gear} does not fit in 3 bits")
        self.boost_gear = boost_gear
        self.kp0, self.kp1, self.ki0, self.ki1 = kp0, kp1, ki0, ki1
        self.gear_flips, self.gear0_cycles, self.dsm_en = gear_flips, gear0_cycles, bool(dsm_en)
        self.acc = fine_preset << FRAC_W
        self.ds = 0
        self.fine = fine_preset
        self.prop = 1
        self.g = self.gears if (gear0_cycles == 0 or gear_flips == 0) else 0
        self.flips = 0
        self.cycles = 0
        self.last_up = None
        self.integ_acc = fine_preset

    @property
    def gear(self):
        return 1 if self.g == self.gears else 0

    def step(self, up, boost=False):
        now = 1 if up else 0
        up = self.up_q if self.delay else now
        self.up_q = now
        if boost:
            tracking_start = self.gear0_cycles == 0 or self.gear_flips == 0
            self.g = self.gears if (tracking_start or self.boost_gear >= self.gears) else self.boost_gear
            self.cycles, self.flips = 0, 0
        if self.g == self.gears:
            ki, kp = self.ki1, self.kp1
        else:
            ki, kp = max(self.ki0 >> self.g, self.ki1), max(self.kp0 >> self.g, self.kp1)
        acc = self.acc - ki if up else self.acc + ki
        acc = min(max(acc, 0), ACC_MAX)
        if self.dsm_en:
            total = self.ds + (acc & (2 ** FRAC_W - 1))
            c, ds = total >> FRAC_W, total & (2 ** FRAC_W - 1)
        else:
            c, ds = 0, 0
        integ = min((acc >> FRAC_W) + c, FINE_MAX)
        fine = integ - kp if now else integ + kp
        fine = min(max(fine, 0), FINE_MAX)
        rev = 1 if (self.last_up is not None and up != self.last_up) else 0
        c1 = min(self.cycles + 1, 2 ** GEAR_W - 1)
        f1 = min(self.flips + rev, 2 ** FLIP_W - 1)
        if self.g != self.gears and (c1 >= self.gear0_cycles or f1 >= self.gear_flips):
            self.g, self.cycles, self.flips = self.g + 1, 0, 0
        else:
            self.cycles, self.flips = c1, f1
        self.last_up = up
        self.acc, self.ds, self.fine, self.prop = acc, ds, fine, 1 - now
        self.integ_acc = acc >> FRAC_W
        return self.fine, self.prop, self.integ_acc, self.gear


# ------------------------------------------------------------------------------------------------
@dataclass
class Gains:
    kp0: int
    kp1: int
    ki0: int
    ki1: int
    gear_flips: int
    gear0_cycles: int
    dsm_en: int = 1


# The recommended gains (design() below gives the reasoning and the figures).
DESIGN_GAINS = Gains(kp0=48, kp1=0, ki0=1023, ki1=4, gear_flips=4, gear0_cycles=500, dsm_en=1)
# The prop unit that the recommended gains are designed for: DESIGN_PROP_SCALE times model/params'
# prop step at every corner and in both modes. 1.0: the cell (cells/csw_bank.sp) has the design's
# step, 0.5775 fF, 0.875 of the earlier 0.66 fF that the sweep in design() chose, so the model runs
# on the step that the tuning bench measured on it (model/params), not on a scaled one. The target
# is 0.595 MHz at 4 GHz in the low-noise mode at tt (a period step of prop_ps_for_mhz(0.595) =
# 0.0372 ps; see design()).
DESIGN_PROP_SCALE = 1.0
DESIGN_PROP_MHZ = 0.595


@dataclass
class LoopModel:
    """The DCO, detector and loop filter of one mode (lp) at one corner."""
    t0_ps: list                 # per band
    tfine_ps: list              # per band
    tprop_ps: float
    fll_bw_hz: float
    offset_ps: float
    meta_ps: float
    jitter_ref_ps: float
    gains: Gains
    band: int = 2
    n_div: int = 16
    # the code acts this long after the compared edge, (L); None: default_latency_ps at this model's
    # own DCO frequency f0_hz (N f_ref), set here once (a dataclasses.replace keeps it)
    latency_ps: float = None
    t_ref_ps: float = T_REF_PS
    int_delay: int = 1          # edges by which the integral path lags the proportional (Dlf's delay)

    def __post_init__(self):
        if self.latency_ps is None:
            self.latency_ps = default_latency_ps(self.f0_hz, self.t_ref_ps)
        check_latency(self.latency_ps, self.t_ref_ps)
        if self.int_delay not in (0, 1):
            raise ValueError(f"int_delay = {self.int_delay}: the integral path lags by 0 or 1 edge")

    @classmethod
    def from_params(cls, params, lp, gains=None, band=None, **kw):
        if band is None:
            # the band whose code for N f_ref lies furthest inside the fine range
            p_target = kw.get("t_ref_ps", T_REF_PS) / kw.get("n_div", 16)
            codes = [(p_target - params[f"t0_ps_lp{lp}_band{b}"]) / params[f"tfine_ps_lp{lp}_band{b}"]
                     for b in range(BANDS)]
            band = max(range(BANDS), key=lambda b: min(codes[b], FINE_MAX - codes[b]))
        return cls(t0_ps=[params[f"t0_ps_lp{lp}_band{b}"] for b in range(BANDS)],
                   tfine_ps=[params[f"tfine_ps_lp{lp}_band{b}"] for b in range(BANDS)],
                   tprop_ps=params[f"tprop_ps_lp{lp}"], fll_bw_hz=params[f"fll_bw_hz_lp{lp}"],
                   offset_ps=params["pfd_offset_ps"], meta_ps=params["pfd_meta_ps"],
                   jitter_ref_ps=params[f"jitter_ref_ps_lp{lp}"], gains=gains or DESIGN_GAINS,
                   band=band, **kw)

    @classmethod
    def from_figures(cls, figures, lp, gains=None, **kw):
        """From the model bench's measured figures (benches/pll.py): one band, the measured one."""
        fig = figures[f"lp{lp}"]
        band = figures["band"]
        t0 = [fig["t0_ps"]] * BANDS
        tf = [fig["tfine_ps"]] * BANDS
        return cls(t0_ps=t0, tfine_ps=tf, tprop_ps=fig["tprop_ps"], fll_bw_hz=fig["fll_bw_hz"],
                   offset_ps=figures.get("pfd_offset_ps", 0.0), meta_ps=figures.get("pfd_meta_ps", 0.0),
                   jitter_ref_ps=fig.get("jitter_ref_ps", 0.0), gains=gains or DESIGN_GAINS, band=band, **kw)

    # -- the linearised loop ---------------------------------------------------------------------
    @property
    def f0_hz(self):
        """The DCO's frequency in lock, N f_ref (4 GHz): the carrier of the jitter, and the frequency
        whose phi period 2 / f0 sets the Csw bank's capture in the default latency (L)."""
        return self.n_div * 1e12 / self.t_ref_ps

    @property
    def t_ref_s(self):
        return self.t_ref_ps * 1e-12

    def g_p(self, gear=1):
        kp = self.gains.kp1 if gear else self.gains.kp0
        return kp * self.tfine_ps[self.band] + self.tprop_ps / 2

    def g_i(self, gear=1):
        ki = self.gains.ki1 if gear else self.gains.ki0
        return ki / 2 ** FRAC_W * self.tfine_ps[self.band]

    def open_loop(self, f_hz, k_pd_per_s, gear=1):
        """OL(z) of (4) at z = exp(j 2 pi f T_ref); k_pd in 1/s (the bang-bang gain)."""
        f = np.asarray(f_hz, dtype=float)
        z = np.exp(2j * np.pi * f * self.t_ref_s)
        t = self.t_ref_s
        m, tau_ps = latency_split(self.latency_ps, self.t_ref_ps)
        tau = tau_ps * 1e-12
        w = 2 * np.pi * self.fll_bw_hz
        e1, e2 = math.exp(-w * tau), math.exp(-w * (t - tau))
        x_over_c = ((1 - e2) + e2 * (1 - e1) / z) / (z - e1 * e2)
        h_s = (1 / z) * (tau - (1 - e1) / w + (1 - e1) * (1 - e2) / w) + ((t - tau) - (1 - e2) / w) \
            + x_over_c * ((1 - e1) / w + e1 * (1 - e2) / w)
        p0 = t / self.n_div
        k_ps = k_pd_per_s * 1e-12      # per ps of error
        # the integral path takes the decision int_delay edges late (Dlf, rtl/oscsampclk_ctrl.sv's sgn_q)
        g = self.g_p(gear) + self.g_i(gear) * z ** (-self.int_delay) / (1 - 1 / z)
        # the code acts m cycles late (the pipeline of (L)): C_a = z^-m C
        return k_ps * g * z ** (-m) * h_s / (p0 * (z - 1))

    def unity_gain_hz(self, k_pd_per_s, gear=1):
        lo, hi = 1e3, 0.5 / self.t_ref_s
        if abs(self.open_loop(hi, k_pd_per_s, gear)) >= 1:
            return hi
        if abs(self.open_loop(lo, k_pd_per_s, gear)) <= 1:
            return lo
        for _ in range(80):
            mid = math.sqrt(lo * hi)
            if abs(self.open_loop(mid, k_pd_per_s, gear)) > 1:
                lo = mid
            else:
                hi = mid
        return math.sqrt(lo * hi)

    # -- the time-domain model -------------------------------------------------------------------
    def period(self, fine, prop):
        return self.t0_ps[self.band] + fine * self.tfine_ps[self.band] + prop * self.tprop_ps

    def simulate(self, cycles, fine_preset, e0_ps=0.0, noise=True, seed=1, p_start_ps=None, closed_from=0,
                 lock_window_ps=None):
        """Run the loop for `cycles` reference cycles from the preset (codes fine_preset, prop 1, gear
        0, the period settled on the preset's code unless p_start_ps) and a phase error e0_ps.
        Returns a dict of arrays a cycle: e (ps, at each reference edge, before its decision),
        up, fine, prop, integ, gear (the loop filter's, as decided at each edge: with a latency of a
        cycle or more they act a cycle later), f_hz (the feedback interval's mean frequency times
        N)."""
        rng = np.random.default_rng(seed)
        dlf = Dlf(self.gains.kp0, self.gains.kp1, self.gains.ki0, self.gains.ki1, self.gains.gear_flips,
                  self.gains.gear0_cycles, self.gains.dsm_en, fine_preset, delay=self.int_delay)
        w = 2 * math.pi * self.fll_bw_hz * 1e-12          # 1/ps
        pipe, tau = latency_split(self.latency_ps, self.t_ref_ps)
        t = self.t_ref_ps
        e1, e2 = math.exp(-w * tau), math.exp(-w * (t - tau))
        decided = self.period(dlf.fine, dlf.prop)       # the code of the last decision (the preset's first)
        code = decided                                  # the code that acts from tau in this cycle
        held = decided                                  # the code decided at the edge before (the pipeline)
        x = code if p_start_ps is None else p_start_ps
        e = e0_ps
        out = {k: np.zeros(cycles) for k in ("e", "up", "fine", "prop", "integ", "gear", "f_hz", "p_mean")}
        sig = self.jitter_ref_ps if noise else 0.0
        for k in range(cycles):
            out["e"][k] = e
            v = e + self.offset_ps
            if k < closed_from:
                up = None
            elif abs(v) < self.meta_ps and noise:
                up = int(rng.random() < 0.5)
            else:
                up = 1 if v > 0 else 0
            old = code
            if up is not None:
                fine, prop, integ, gear = dlf.step(up)
                decided = self.period(fine, prop)
            # (L): the code of this edge acts from tau in this cycle (pipe 0) or in the next (pipe 1)
            code, held = (held, decided) if pipe else (decided, decided)
            out["up"][k] = -1 if up is None else up
            out["fine"][k], out["prop"][k], out["integ"][k], out["gear"][k] = dlf.fine, dlf.prop, dlf.integ_acc, dlf.gear
            # the period over the cycle: the old code until tau, the new after, through the lag (2)
            x_tau = old + (x - old) * e1
            s = old * tau + (x - old) * (1 - e1) / w
            x_end = code + (x_tau - code) * e2
            s += code * (t - tau) + (x_tau - code) * (1 - e2) / w
            x = x_end
            p_mean = s / t
            out["p_mean"][k] = p_mean
            out["f_hz"][k] = 1e12 / p_mean
            e = e + self.n_div * p_mean - t + (rng.normal(0.0, sig) if sig > 0 else 0.0)
        return out

    def preset_for(self, f_target_hz=None):
        """The fine code whose period with prop at 1/2 (the locked loop dithers it) is closest to
        T_ref / N."""
        p_target = self.t_ref_ps / self.n_div if f_target_hz is None else 1e12 / f_target_hz
        code = (p_target - self.t0_ps[self.band] - self.tprop_ps / 2) / self.tfine_ps[self.band]
        return int(min(max(round(code), 0), FINE_MAX))


# ------------------------------------------------------------------------------------------------
# The noise self-adjustment, as rtl/noise_adjust.sv implements it
class NoiseAdjust:
    """Over windows of N_BASE = 256 decisions (once 7 are held), N_CNT(k) counts the decisions equal
    to the one k edges earlier (k = 1..7); the count used is N_CNT(LAG), LAG = lag or, with lag 0,
    1 + #{k in 1..6 : (2k + 1) R <= 2 N_BASE} with R = N_BASE - N_CNT(1) the window's reversals.
    A window's end (the window after a mode step is discarded) lies beyond the present mode's
    threshold when N_CNT > set + hys with lp = 1, or N_CNT < set - hys with lp = 0 (and set > hys);
    lp steps (1 -> 0, 0 -> 1) at the confirm-th such window in a row (confirm 1..7, 0 acts as 1;
    NOISE_CFG's noise_confirm, reset 6), and any other counted window restarts the count, as
    rtl/noise_adjust.sv does. (The paper, Section IV-B, Fig. 18, counts N_CNT(1) and steps on one
    window.) hold = True: the rule held open, the windows counted and lp never stepped (count_map
    below)."""

    N_BASE = 256
    LAGS = 7
    CONFIRM = 6                # rtl/regs.sv's reset value of noise_confirm

    def __init__(self, setpoint, hys, lag=0, lp=0, hold=False, confirm=CONFIRM):
        if not 0 <= confirm <= 7:
            raise ValueError(f"confirm {confirm} is outside the register's 0..7")
        self.set, self.hys, self.lag, self.lp, self.hold = setpoint, hys, lag, lp, hold
        self.confirm = confirm or 1
        self.hist = []
        self.win = 0
        self.ncnt = [0] * self.LAGS
        self.skip = False
        self.conf = 0              # counted windows in a row beyond the present mode's threshold
        self.last = None
        self.last_lag = 1
        self.windows = 0           # complete windows counted (last, last_lag are the latest's)

    def step(self, sgn):
        sgn = 1 if sgn else 0
        if len(self.hist) < self.LAGS:
            self.hist.insert(0, sgn)
            return self.lp
        now = [self.ncnt[k] + (sgn == self.hist[k]) for k in range(self.LAGS)]
        if self.win == self.N_BASE - 1:
            reversals = self.N_BASE - now[0]
            lag_auto = 1 + sum(1 for k in range(1, self.LAGS) if (2 * k + 1) * reversals <= 2 * self.N_BASE)
            lag = self.lag or lag_auto
            count = now[lag - 1]
            self.last, self.last_lag = count, lag
            self.windows += 1
            self.win, self.ncnt = 0, [0] * self.LAGS
            if self.lp:
                beyond = count > self.set + self.hys
            else:
                beyond = self.set > self.hys and count < self.set - self.hys
            if self.skip:
                self.skip = False
            elif self.hold:
                pass
            elif beyond and self.conf + 1 >= self.confirm:
                self.lp, self.skip, self.conf = 1 - self.lp, True, 0
            elif beyond:
                self.conf += 1
            else:
                self.conf = 0
        else:
            self.win += 1
            self.ncnt = now
        self.hist = [sgn] + self.hist[:self.LAGS - 1]
        return self.lp


def sigma_for_count(count, n_base, step_ps):
    """eq. (47): sigma_PLL,C = (Phi_lmt T_REF / 4 pi) / (sqrt 2 erfinv(1 - 2 N_CNT / N_BASE)), with
    Phi_lmt T_REF / 4 pi = N g_p / 2 (eq. (41)), the half step of one decision (ps)."""
    x = 1 - 2 * count / n_base
    if not 0 < x < 1:
        raise ValueError(f"N_CNT {count} of {n_base} lies outside (0, N_BASE / 2)")
    lo, hi = 0.0, 6.0                   # erfinv by bisection (no SciPy)
    for _ in range(100):
        mid = (lo + hi) / 2
        if math.erf(mid) < x:
            lo = mid
        else:
            hi = mid
    return step_ps / 2 / (math.sqrt(2) * (lo + hi) / 2)


def run_self_adjust(models, fine_preset, setpoint, hys, lag=0, cycles=60000, seed=3, lp0=0, run_boost=None,
                    boost_gear=2, confirm=NoiseAdjust.CONFIRM, lp_boost=True):
    """The loop with the noise self-adjustment closed: models = (LoopModel lp 0, LoopModel lp 1);
    the DCO's parameters follow lp as the rule steps it (the code held across a step, as in the
    RTL); confirm: NoiseAdjust's windows in a row before a step. run_boost (None: no boost): as
    rtl/startup_seq.sv does while locked, the loop filter re-enters gear boost_gear at the edge at
    which a run of equal decisions first exceeds run_boost (the run's length counted with the
    decision that the lock detector reads at this edge: the decision register's, the edge before's,
    with int_delay = 1, as the noise self-adjustment reads it too); the model has no lock detector, so
    "locked" stands for "the loop filter has reached its tracking gear once". A mode step moves the
    DCO's period at one code (t0 and tfine differ by mode: 1.9 ps of 250 at tt), which the tracking
    gains alone take thousands of cycles to follow; lp_boost: as rtl/oscsampclk_ctrl.sv does, the edge
    after a mode step boosts the loop filter too, once "locked". The codes act after each mode's latency (L), as
    in LoopModel.simulate: with a latency of a cycle or more, from the next cycle. Returns the time
    error series, the mode a cycle, the counts of the windows (cycle, count, lag, lp after it) and
    the cycles of the boosts."""
    for m in models:
        latency_split(m.latency_ps, m.t_ref_ps)
    rng = np.random.default_rng(seed)
    adj = NoiseAdjust(setpoint, hys, lag, lp0, confirm=confirm)
    m = models[lp0]
    g = m.gains
    dlf = Dlf(g.kp0, g.kp1, g.ki0, g.ki1, g.gear_flips, g.gear0_cycles, g.dsm_en, fine_preset, boost_gear=boost_gear,
              delay=m.int_delay)
    e, x = 0.0, m.period(dlf.fine, dlf.prop)
    code_fine, code_prop = dlf.fine, dlf.prop         # the codes that act from tau in this cycle
    held = (dlf.fine, dlf.prop)                       # the codes decided at the edge before (the pipeline)
    es, lps, counts, boosts = np.zeros(cycles), np.zeros(cycles, dtype=int), [], []
    run, last_up, tracked, dq, stepped = 0, None, False, 0, False
    for k in range(cycles):
        m = models[adj.lp]
        es[k], lps[k] = e, adj.lp
        v = e + m.offset_ps
        up = int(rng.random() < 0.5) if abs(v) < m.meta_ps else (1 if v > 0 else 0)
        # the statistics read the decision register (sgn_q: the edge before's) when int_delay = 1
        seen, dq = (dq, up) if m.int_delay else (up, up)
        run = min(run + 1, 255) if seen == last_up else 1    # lock_detect's run length, 8 bits
        last_up = seen
        tracked = tracked or dlf.gear == 1
        boost = (run_boost is not None and tracked and run == run_boost + 1) or (lp_boost and tracked and stepped)
        if boost:
            boosts.append(k)
        old = m.period(code_fine, code_prop)
        fine, prop, _, _ = dlf.step(up, boost=boost)
        before, lp_before = adj.windows, adj.lp
        adj.step(seen)
        stepped = adj.lp != lp_before            # lp's register changed at this edge: boost at the next
        if adj.windows != before:
            counts.append((k, adj.last, adj.last_lag, adj.lp))
        pipe, tau = latency_split(m.latency_ps, m.t_ref_ps)
        # (L): this edge's codes act from tau in this cycle (pipe 0) or in the next (pipe 1)
        (code_fine, code_prop), held = (held if pipe else (fine, prop)), (fine, prop)
        code = m.period(code_fine, code_prop)
        w = 2 * math.pi * m.fll_bw_hz * 1e-12
        t = m.t_ref_ps
        e1, e2 = math.exp(-w * tau), math.exp(-w * (t - tau))
        x_tau = old + (x - old) * e1
        s_int = old * tau + (x - old) * (1 - e1) / w
        x = code + (x_tau - code) * e2
        s_int += code * (t - tau) + (x_tau - code) * (1 - e2) / w
        e = e + m.n_div * s_int / t - t + rng.normal(0.0, m.jitter_ref_ps)
    return es, lps, counts, boosts


# The model's own map from the noise count to the jitter at the detector. eq. (47) (sigma_for_count)
# maps only counts below N_BASE / 2 and assumes a limit cycle of alternating decisions; with the
# design's tracking gains the loop decides near a fair coin and the count sits at 118 to 129 of 256
# without noise (docs/failures/noise-adjust-design-gains-count.md), so the setpoint, 144, lies
# outside eq. (47)'s range. count_map measures the relation instead: the loop of one mode with the
# DCO's wander a reference cycle scaled by each of MAP_FACTORS, the counting rule held open.
# The factors: below 0.25 of the budget's estimate the count stays at the noiseless limit cycle's
# (118 to 126 at every corner at 1/16 and 1/8 with 10000 cycles, its order set by chance), so the
# map starts at 0.25; 2 is the largest, where the count reached 188 to 200 and the detector's sigma
# 9 to 17 ps (model/params, tt, ss and ff, both modes). The setpoint's count, 144, lay between the
# points at 0.25 (124 to 131) and 0.75 (154 to 162) at every corner and mode; the factors above 1
# show the map still rising beyond the budget's estimate.
MAP_FACTORS = (0.25, 0.5, 0.75, 1.0, 1.5, 2.0)
# cycles from the preset before counting: the filter reached its tracking gear 55 to 86 cycles
# after the preset (model/params, every corner and mode, factors 0.25 and 2); 2000 (8 us) leaves
# the integral path's settling time to spare
MAP_SETTLE = 2000
MAP_WINDOWS = 64           # windows of 256 cycles a point: the window counts' spread, 7 to 21, gives the
                           # mean count a standard error of 1 to 2.6, against 8 to 20 between points
MAP_SEED = 11              # one fixed seed for every factor and mode


def window_counts(ups, lag=0):
    """The count N_CNT of every complete window of NoiseAdjust over the decisions ups (the rule held
    open), and each window's lag. The first window starts at ups[NoiseAdjust.LAGS] (the history is
    full), so the counted decisions are ups[LAGS : LAGS + N_BASE * len(counts)]."""
    adj = NoiseAdjust(0, 0, lag, 0, hold=True)
    counts, lags = [], []
    for up in ups:
        before = adj.windows
        adj.step(int(up))
        if adj.windows != before:
            counts.append(adj.last)
            lags.append(adj.last_lag)
    return counts, lags


def count_map(model, lag=0, factors=MAP_FACTORS, windows=MAP_WINDOWS, settle=MAP_SETTLE, seed=MAP_SEED):
    """One mode's count against its jitter: for each factor, the loop (model, its mode fixed) from
    the preset with the DCO's wander a cycle jitter_ref_ps times the factor, `settle` cycles, then
    `windows` windows counted by rtl/noise_adjust.sv's rule held open. Per factor: the mean count,
    its windows' standard deviation, the rms error at the detector about the threshold over the
    counted cycles (sigma_ps, as run_self_adjust's held figure is read) and the output's integrated
    jitter over those cycles (series_jitter, ps). Cost: len(factors) (settle + 7 + 256 windows)
    cycles, 6 x 18391 with the defaults (about 1.5 s of one core)."""
    n_base, lags_held = NoiseAdjust.N_BASE, NoiseAdjust.LAGS
    cycles = settle + lags_held + n_base * windows
    points = []
    for factor in factors:
        m = replace(model, jitter_ref_ps=model.jitter_ref_ps * factor)
        run = m.simulate(cycles, m.preset_for(), noise=True, seed=seed)
        counts, lags = window_counts(run["up"][settle:], lag)
        if len(counts) != windows:
            raise ValueError(f"count_map: {len(counts)} windows counted of {windows}")
        e = run["e"][settle + lags_held:settle + lags_held + n_base * windows]
        points.append({"factor": factor, "jitter_ref_ps": m.jitter_ref_ps, "count": float(np.mean(counts)),
                       "count_sd": float(np.std(counts)), "windows": len(counts),
                       "lag_mean": float(np.mean(lags)),
                       "sigma_ps": float(np.sqrt(np.mean((e + m.offset_ps) ** 2))),
                       "series_ps": series_jitter(e, m.t_ref_s, segment=min(8192, len(e) // 2)) * 1e12})
    return points


def sigma_at_count(points, count):
    """The jitter at which a count map's count equals `count`: points are (jitter, mean count)
    pairs; linear between the two points around it. Fails (ValueError) on fewer than two points, a
    value that is not finite, two points at one jitter, a count that does not rise at every step
    of the jitter (the map is not monotonic: a count cannot stand for one jitter, a measured
    failure), or a count outside the map's counts (no extrapolation)."""
    pts = sorted((float(s), float(c)) for s, c in points)
    if len(pts) < 2:
        raise ValueError(f"a count map needs at least 2 points, got {len(pts)}")
    if not all(math.isfinite(s) and math.isfinite(c) for s, c in pts) or not math.isfinite(count):
        raise ValueError("a count map's point or the count is not finite")
    for (s0, c0), (s1, c1) in zip(pts, pts[1:]):
        if s1 <= s0:
            raise ValueError(f"the count map has two points at jitter {s0:.4g}")
        if c1 <= c0:
            raise ValueError(f"the count map does not rise with the jitter: {c0:.1f} at {s0:.4g}, "
                             f"{c1:.1f} at {s1:.4g}")
    if not pts[0][1] <= count <= pts[-1][1]:
        raise ValueError(f"count {count} lies outside the map's counts {pts[0][1]:.1f} to {pts[-1][1]:.1f}")
    for (s0, c0), (s1, c1) in zip(pts, pts[1:]):
        if c0 <= count <= c1:
            return s0 + (count - c0) * (s1 - s0) / (c1 - c0)
    raise AssertionError("unreachable")


# ------------------------------------------------------------------------------------------------
# Figures from the time series
def series_jitter(e_ps, t_ref_s=T_REF_PS * 1e-12, f1=100e3, f2=100e6, segment=8192):
    """rms (s) of the output's time error over [f1, f2], from its samples once a reference cycle
    (Welch, Hann windows, half overlap): the time error's one-sided spectrum integrated over the
    band. The series should be the locked part only."""
    x = np.asarray(e_ps, dtype=float) * 1e-12
    if len(x) < 2 * segment:
        raise ValueError(f"series_jitter needs at least {2 * segment} samples, got {len(x)}")
    fs = 1 / t_ref_s
    win = np.hanning(segment)
    scale = fs * np.sum(win ** 2)
    psd = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, len(x) - segment + 1, segment // 2):
        seg = x[start:start + segment]
        seg = (seg - np.polyval(np.polyfit(np.arange(segment), seg, 1), np.arange(segment))) * win
        spec = np.abs(np.fft.rfft(seg)) ** 2 / scale
        spec[1:-1] *= 2
        psd += spec
        count += 1
    psd /= count
    f = np.fft.rfftfreq(segment, t_ref_s)
    band = (f >= f1) & (f <= f2)
    return math.sqrt(np.sum(psd[band]) * (f[1] - f[0]))


def detector_sigma(e_ps, offset_ps=0.0):
    """rms of the error at the detector (s) about the decision threshold."""
    return float(np.sqrt(np.mean((np.asarray(e_ps) + offset_ps) ** 2))) * 1e-12


def bandwidth_from_series(model, e_ps):
    """The bang-bang bandwidth (Hz) with K_PD = G / sqrt(2 pi sigma^2), sigma from the series, G
    from the share of the limit cycle in it (1 when it dominates, 2 when the DCO's noise does;
    the paper, Section II-C): G = 1 + sigma_c^2 / sigma^2, sigma_lmt = N g_p / 2 (eq. (41))."""
    sigma = detector_sigma(e_ps, model.offset_ps)
    s_lmt = model.n_div * model.g_p(1) / 2 * 1e-12
    share = max(0.0, 1 - (s_lmt / sigma) ** 2) if sigma > 0 else 0.0
    g = 1 + share
    k_pd = g / (math.sqrt(2 * math.pi) * sigma)
    return model.unity_gain_hz(k_pd), sigma, g


def step_response(model, step_ps, fine_preset, cycles=400, noise=False, seed=1, f_target_hz=None):
    """The response to a reference phase step: the loop closes at cycle 0 with e = -step_ps (the
    reference steps late, the feedback leads, as in the transistor loop bench). Returns the time to
    the first zero crossing of e (ns, linear between cycles), the peak frequency excursion from
    N f_ref (MHz, the feedback interval's mean frequency) and the series."""
    run = model.simulate(cycles, fine_preset, e0_ps=-step_ps, noise=noise, seed=seed)
    e = run["e"]
    f_target = model.f0_hz if f_target_hz is None else f_target_hz
    zero_ns = None
    for k in range(1, len(e)):
        if (e[k - 1] < 0) != (e[k] < 0) or e[k] == 0:
            frac = e[k - 1] / (e[k - 1] - e[k]) if e[k] != e[k - 1] else 0.0
            zero_ns = (k - 1 + frac) * model.t_ref_ps / 1000
            break
    peak = float(np.max(np.abs(run["f_hz"] - f_target))) / 1e6
    return {"zero_cross_ns": zero_ns, "peak_freq_mhz": peak, "run": run}


def locked_run(model, cycles=2 ** 16 + 2000, seed=7, settle=2000):
    fine = model.preset_for()
    run = model.simulate(cycles, fine, e0_ps=0.0, noise=True, seed=seed)
    return run["e"][settle:]


# The bandwidth from the time series over several fixed seeds: one locked run of 2^16 cycles
# spreads by about +-5 % between seeds (as much as the corners differ), so every bandwidth figure
# is read over these eight and the worst of them stands for the corner (worst_in_band). About 1 s
# of one core a seed.
BW_SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
# The bang-bang bandwidth rows' limits (the specification's, MHz), for picking the worst seed.
BW_LIMITS_MHZ = (2.0, 6.0)


def seed_bandwidth(model, seed):
    """bandwidth_from_series on one locked run (locked_run) of one seed: a dict with the seed,
    bw_hz, sigma_s, g and the run's series jitter (s)."""
    e = locked_run(model, seed=seed)
    bw, sigma, g = bandwidth_from_series(model, e)
    return {"seed": seed, "bw_hz": bw, "sigma_s": sigma, "g": g, "series_jitter_s": series_jitter(e)}


def seed_bandwidths(model, seeds=BW_SEEDS):
    """seed_bandwidth for each seed, in the seeds' order."""
    return [seed_bandwidth(model, seed) for seed in seeds]


def seed_bandwidths_of(models, seeds=BW_SEEDS, workers=1):
    """seed_bandwidths for each of models (a list), with the model-seed runs spread over workers
    processes (forked: each run depends only on its model and seed, so the figures are those of
    the runs one after the other, in the same order). workers 1 runs them here."""
    jobs = [(i, seed) for i in range(len(models)) for seed in seeds]
    if workers <= 1 or len(jobs) <= 1:
        done = [seed_bandwidth(models[i], seed) for i, seed in jobs]
    else:
        with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork")) as pool:
            done = list(pool.map(seed_bandwidth, [models[i] for i, _ in jobs], [seed for _, seed in jobs]))
    return [done[i * len(seeds):(i + 1) * len(seeds)] for i in range(len(models))]


def band_margin(value, lo, hi):
    """The margin of value to the nearer of lo and hi as a ratio, log(value / lo) or log(hi / value),
    whichever is less: negative outside [lo, hi]."""
    if not (math.isfinite(value) and value > 0 and 0 < lo < hi):
        raise ValueError(f"band_margin needs a positive value inside positive limits (got {value}, {lo}, {hi})")
    return min(math.log(value / lo), math.log(hi / value))


def worst_in_band(values, lo, hi):
    """Of values, the one with the least band_margin to [lo, hi]: the worst of the seeds against a
    row with both limits (the first of equal margins). An empty list fails (ValueError)."""
    values = list(values)
    if not values:
        raise ValueError("worst_in_band needs at least one value")
    return min(values, key=lambda v: band_margin(v, lo, hi))


# ------------------------------------------------------------------------------------------------
def design():
    """The tracking gains and the prop unit, from the DCO's measured figures and the noise budget.
    Returns (DESIGN_GAINS, DESIGN_PROP_SCALE); the scale is 1.0 (the cell has the chosen step).

    Reasoning. The bang-bang loop's bandwidth is f_u = K_PD N g_p / (2 pi T_ref) (eq. (40) in this
    model's terms: N g_p is the step in time that one decision makes a cycle), with K_PD = G /
    sqrt(2 pi sigma^2). With the DCO's noise setting sigma (G = 2), sigma itself follows the loop,
    sigma = sqrt(pi/2) s_ref^2 / (G N g_p) (eq. (44), s_ref^2 = N sigma_DCO^2 the wander a reference
    cycle), so
        2 pi f_u T_ref = (G N g_p)^2 / (pi s_ref^2)                                          (D1)
    The bandwidth goes as the square of the step over the wander. Measured (model bench, tt, the
    1 mA cells): s_ref = 1.07 ps (low-noise) and 1.28 ps (low-power) from eq. (34); ss (105 C):
    1.22 and 1.41 ps. (D1) puts 2 to 6 MHz at N g_p = 0.25 to 0.45 ps.
    - kp1: one fine LSB (0.057 ps, 0.92 MHz measured at tt) is N g_p = 0.92 ps with prop: the limit
      cycle dominates and the bandwidth is 11 to 14 MHz (linearised) at tt: out. So kp1 = 0 and the
      prop unit is the tracking step: g_p = tprop / 2.
    - the prop unit: the first cells' 0.384 MHz (tt, low-noise) gave N g_p = 0.19 ps and 1.6 to
      2.2 MHz, at or below the 2 MHz row (docs/failures/model-prop-unit-bandwidth.md). The cell now
      has a 0.73 fF step, 0.047 ps (0.75 MHz) by the tuning bench at tt and ff, 0.049 ps at ss.
      The model bench on it (the DCO's gains and the FLL's bandwidth from model/params, the FLL's
      bias, the ring's noise and the currents its own), time series / linearised:
        tt  low-noise 4.33 / 4.67 MHz, 2.86 / 2.58 ps; low-power 3.34 / 3.64 MHz, 3.81 / 3.40 ps
        ss  low-noise 3.84 / 3.97 MHz, 3.46 / 3.26 ps; low-power 3.10 / 3.16 MHz, 4.44 / 4.28 ps
        ff  low-noise 5.65 / 5.99 MHz, 2.15 / 1.97 ps; low-power 3.46 / 3.69 MHz, 3.28 / 3.01 ps
      ff's low-noise mode sits at the 6 MHz edge. DESIGN_PROP_MHZ = 0.70 MHz (a step of about
      0.68 fF, capacitor about 0.81 fF with the 0.161 fF off node) gives ff 4.98 / 5.40 MHz and
      2.29 / 2.05 ps, ss low-power 2.62 / 2.71 MHz and 4.87 / 4.65 ps, tt 3.87 / 4.22 and
      2.99 / 3.28 MHz: every corner and mode inside 2-6 MHz with about 0.6 MHz to spare at each
      end. All estimates. The cell then got a 0.66 fF step (0.680 MHz at tt, 0.791 at ss, 0.575
      at ff in the low-noise mode, model/params).
    - the prop unit against both readings of eq. (34) (model/budget.py READINGS): with the
      expression read as the one-sided S_phi (L = S_phi / 2) the wander's variance halves and the
      bandwidth rises by about 1.6 times, so the two readings bound the bandwidth from above and
      below and both must hold. `python3 model/loop.py sweep` (model/params tt, ss, ff; the prop
      step scaled by 0.85 to 1.00 in both modes; the time series over BW_SEEDS 1 to 8, each
      point's worst seed against 2-6 MHz; estimates), the two bounding rows, worst of the corners:
        scale  low-noise one-sided (highest)   low-power printed (lowest)
        1.000  6.260 MHz ss, 6.148 tt (over)   2.798 tt, 2.799 ff
        0.950  5.798 ss (+3.5 %)               2.585 ff (+29 %)
        0.900  5.466 ss (+9.8 %)               2.400 tt (+20 %)
        0.875  5.335 ss (+12.5 %)              2.320 tt (+16 %)
        0.850  5.138 ss (+16.8 %)              2.240 ff (+12 %)
      (the other two rows lie inside: low-noise printed 3.04 to 4.08, low-power one-sided 3.68
      to 5.25 MHz over every scale). A prop step of 0.875 of the 0.66 fF one, 0.595 MHz at 4 GHz
      at tt (0.692 at ss, 0.503 at ff), about 0.58 fF of step, leaves both readings 12.5 % or
      more inside 2-6 MHz at every corner, mode and seed. The cell now has it (0.5775 fF,
      cells/csw_bank.sp, with the project's junction geometry) and model/params were made again
      from the benches on it, so DESIGN_PROP_SCALE = 1.0: the model runs on the measured step.
      The seeds spread the bandwidth by 4 to 11 % (max less min over the mean). No
      register is the better lever: the prop path is one bit (prop = !up, its step the
      capacitor's), kp1 = 1 adds a fine LSB (0.044 ps at tt, more than the whole prop step) and
      ki1 moves the bandwidth by 4 to 10 % a factor of 2.
    - ki1 = 4 (4/256 LSB a cycle, g_i = 9e-4 ps): g_p / g_i ~ 20 at 0.70 MHz (the paper keeps
      K_P / K_I = 128), its zero at g_i / (2 pi T g_p) ~ 2 MHz; ki1 2 lowers the bandwidth 4 % and
      the jitter 3 %, 8 raises them 10 % and 6 %; 4 halves the time that a residual integral error
      after gear 0 takes to go (the lock time below).
    - the acquisition gears (rtl/dlf.sv: GEARS = 5, each halving kp0 and ki0, never below kp1,
      ki1), for pull-in from the preset band at mid-code (tb/lock_time.sv presets fine 512: up to
      ~300 LSB, 7 % of f, from lock) and for a >= 100 ps phase step: kp0 = 48 LSB, ki0 = 1023
      (4 LSB a cycle), each gear until 4 reversals or 500 cycles. The model (tt, 0.70 MHz prop,
      the fll bench's 200 MHz FLL) from fine 512 to targets 20 to 300 LSB away settled within
      +-25 ps in 0.10 to 1.17 us; 192 sets tried (kp0 24..63, ki0 256..1023, 2..16 reversals,
      24..500 cycles): ki0 1023 and 4 reversals were best for every kp0, kp0 63 gave 0.93 us. A
      reference step of 100 / 130 / 200 ps (noiseless) first crosses zero at 11.5 / 13.6 / 18.4 ns,
      peaks at 52 / 56 / 59 MHz from 4 GHz and stays within +-25 ps from 104 / 124 / 120 ns.
      (With one acquisition gear, the earlier filter's, the best of 960 sets took 2.8 us.)
    - dsm_en = 1: the first-order delta-sigma of the integral fraction (rtl/dlf.sv).
    - the latency: the figures above were made with the code acting 2.75 ns after the edge (the
      falling edge and d_cosim's output). With the Csw bank's capture (the Latency paragraph above:
      4.0 ns at 4 GHz, a cycle of pipeline) the model bench at tt (signoff sim, 2026-12-22, the
      schematic cells of ebd7874; estimates) read, worst seed, the printed reading's bandwidth
      2.877 / 2.250 MHz (low-noise / low-power; 2.926 / 2.279 at 2.75 ns), the one-sided reading's
      4.862 / 3.864 MHz (5.020 / 4.007) and the jitter 3.238 / 4.470 ps (3.141 / 4.360). On the
      block figures of the CI run of ebd7874 at ss and ff (the loop model and the budget alone,
      not a bench run): ss 2.889 / 2.414 MHz, ff 2.854 / 2.151 MHz (2.191 at 2.75 ns, the nearest
      limit, now 7.6 % above 2 MHz), jitter ss 3.742 / 4.864 ps, ff 2.685 / 3.929 ps. Every row
      inside its limits: no gain changed for it.
    Conditions found with these gains (not met by the model, for the logic and the DCO):
    - locked, a 2-6 MHz bang-bang loop decides in runs of up to ~70-95 cycles: the earlier lock
      limits (run_max 12, balance 8, run_lol 32) never claimed lock and would call loss of lock
      (docs/failures/model-lock-detect-noise-dominated.md: run_max >= 96, balance >= 72 in 128
      cycles, run_lol >= 160 hold; rtl/regs.sv now resets to 100, 80 and 200);
    - the noise count (rtl/noise_adjust.sv, lag 1) reads 209 and 215 of 256 in the two modes:
      the self-adjustment cannot tell them apart here, so the model recommends no setpoint (the
      logic's, 144, was set from the real-number loop's counts at lag 0);
    - an FLL bandwidth below ~30 MHz (the model bench's code-step fit gave 14.5 MHz at ss in the
      low-power mode) makes the time-series loop run away into ns-wide slow oscillations with the
      integral path: the FLL's >= 30 MHz row matters to the phase loop too.
    `python3 model/loop.py design [params files]` prints this design's figures from params files."""
    return DESIGN_GAINS, DESIGN_PROP_SCALE


def prop_ps_for_mhz(prop_mhz, f0_hz=4e9):
    """The period step (ps) of a frequency step prop_mhz at f0: dT = df / f0^2."""
    return prop_mhz * 1e6 / f0_hz ** 2 * 1e12


def equal_share(sigma_c_ps, lmt_ps):
    """The share of cycles whose decision repeats the previous one, for a Gaussian continuous error
    of sigma_c about a limit cycle of +-lmt/2 (the paper's Fig. 17, eq. (47)):
    N_CNT / N_BASE = (1 - erf(lmt / 2 / (sqrt 2 sigma_c))) / 2."""
    return 0.5 * (1 - math.erf(lmt_ps / 2 / (math.sqrt(2) * sigma_c_ps)))


# The wander's variance a reference cycle under the two readings of eq. (34) (model/budget.py
# READINGS, kept here as numbers so that the loop model imports nothing of the budget): the
# params' jitter_ref_ps is the "printed" reading's.
READING_FACTORS = {"printed": 1.0, "one_sided": 0.5}
SWEEP_SCALES = (0.85, 0.90, 0.95, 1.00)


def prop_sweep(params, scales=SWEEP_SCALES, seeds=BW_SEEDS, gains=None):
    """The bandwidth from the time series against the prop unit: for each mode, each scale of the
    params' prop step (the prop capacitor scaled, both modes alike) and each reading of eq. (34)
    (the wander's variance times READING_FACTORS), the bandwidths over the seeds (MHz). Returns
    rows (lp, scale, prop_mhz at 4 GHz, reading, [bw MHz by seed]). Cost: 2 x scales x 2 x seeds
    locked runs of about 1 s of one core each."""
    rows = []
    for lp in (0, 1):
        base = LoopModel.from_params(params, lp, gains)
        for scale in scales:
            for reading, factor in READING_FACTORS.items():
                m = replace(base, tprop_ps=base.tprop_ps * scale,
                            jitter_ref_ps=base.jitter_ref_ps * math.sqrt(factor))
                bws = [r["bw_hz"] / 1e6 for r in seed_bandwidths(m, seeds)]
                rows.append((lp, scale, m.tprop_ps * 1e-12 * m.f0_hz ** 2 / 1e6, reading, bws))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "sweep":
        root = Path(__file__).resolve().parents[1]
        files = argv[1:] or sorted(str(p) for p in (root / "model/params").glob("*.txt"))
        lo, hi = BW_LIMITS_MHZ
        print("corner lp scale prop_MHz reading bw_min bw_mean bw_max worst margin_% (time series, seeds "
              f"{BW_SEEDS[0]}..{BW_SEEDS[-1]}, estimates)")
        for name in files:
            params = read_params(name)
            for lp, scale, prop_mhz, reading, bws in prop_sweep(params):
                worst = worst_in_band(bws, lo, hi)
                print(f"{params['corner']} {lp} {scale:.3f} {prop_mhz:.3f} {reading:9s} {min(bws):.3f} "
                      f"{float(np.mean(bws)):.3f} {max(bws):.3f} {worst:.3f} "
                      f"{100 * (math.exp(band_margin(worst, lo, hi)) - 1):+.1f}", flush=True)
        return 0
    if not argv or argv[0] != "design":
        print("usage: loop.py design [params files] | loop.py sweep [params files]", file=sys.stderr)
        return 2
    gains, prop_scale = design()
    print(f"gains {gains}, prop unit {prop_scale} of the params' prop step ({DESIGN_PROP_MHZ} MHz at 4 GHz at tt)")
    root = Path(__file__).resolve().parents[1]
    files = argv[1:] or sorted(str(p) for p in (root / "model/params").glob("*.txt"))
    sys.path.insert(0, str(root))
    for name in files:
        params = read_params(name)
        for lp in (0, 1):
            params_lp = dict(params)
            model = LoopModel.from_params(params_lp, lp, gains)
            model.tprop_ps = model.tprop_ps * prop_scale
            e = locked_run(model)
            bw, sigma, g = bandwidth_from_series(model, e)
            print(f"{params['corner']} lp{lp}: sigma {sigma * 1e12:.2f} ps, G {g:.2f}, bandwidth {bw / 1e6:.2f} MHz, "
                  f"series jitter {series_jitter(e) * 1e12:.2f} ps (estimate)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
