"""Tests of the loop model (model/loop.py), the parameter files' reader and generator
(model/make_params.py), and the model bench's measurements (benches/pll.py)."""

import json
import re
import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import loop, make_params  # noqa: E402
import pll  # noqa: E402

CASES = ROOT / "tests/cases"


# ------------------------------------------------------------------------------------------------
# The loop filter: bit-true against rtl/dlf.sv in Icarus
def dlf_sequences():
    rng = np.random.default_rng(11)
    seq = []
    while len(seq) < 3000:
        seq += [int(rng.random() < 0.5)] * int(rng.choice([1, 1, 1, 2, 3, 7, 60]))
    seqs = {"random runs": seq[:3000]}
    # long one-sided runs that drive both the integral and the fine code into their clamps
    seqs["clamps"] = [0] * 400 + [1, 0] * 50 + [1] * 900 + [0, 1] * 20 + [0] * 200
    # boosts (rtl/dlf.sv's boost_i; an edge is (up, boost)): in a long run, on a reversal, in an
    # acquisition gear with counts, two in a row, and seeded ones among random runs
    boost = [(1, 0)] * 700 + [(1, 1)] + [(1, 0)] * 30 + [(0, 0), (1, 0)] * 20 + [(0, 1)] + [(0, 0)] * 5
    boost += [(1, 1), (1, 1)] + [(u, 0) for u in seq[:400]] + [(0, 1)] + [(1, 0)] * 3
    boost += [(u, int(rng.random() < 0.004)) for u in seq[400:2400]]
    seqs["boosts"] = boost
    return seqs


CONFIGS = [
    dict(preset=1000, kp0=5, kp1=1, ki0=700, ki1=3, gear0=50, flips=6, dsm=1, bgear=2),
    dict(preset=20, kp0=63, kp1=0, ki0=1023, ki1=1, gear0=0, flips=4, dsm=0, bgear=1),   # gear 1 from the start
    dict(preset=512, kp0=8, kp1=0, ki0=96, ki1=2, gear0=1023, flips=4, dsm=1, bgear=3),  # the design's gains
    dict(preset=3, kp0=2, kp1=2, ki0=255, ki1=255, gear0=5, flips=255, dsm=1, bgear=0),  # gear 1 by cycles
    dict(preset=1000, kp0=5, kp1=3, ki0=1023, ki1=1023, gear0=20, flips=3, dsm=1, bgear=7),  # both clamps
    dict(preset=512, kp0=48, kp1=0, ki0=1023, ki1=4, gear0=500, flips=4, dsm=1, bgear=2),  # rtl/regs.sv's reset
]


@pytest.fixture(scope="module", params=[(5, 1), (1, 1), (5, 0)], ids=["gears5", "gears1", "gears5_delay0"])
def dlf_vvp(tmp_path_factory, request):
    """rtl/dlf.sv with the driver, compiled by Icarus with GEARS = 5 (the RTL's) and 1 (the earlier
    filter's single acquisition gear), wired as rtl/oscsampclk_ctrl.sv wires it (DELAY 1: the
    integral takes the decision register's sgn_q) and with one decision for both paths (DELAY 0):
    a missing tool or RTL fails, never skips."""
    out = tmp_path_factory.mktemp("dlf") / "dlf.vvp"
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog/vvp are not on PATH: the bit-true check cannot run")
    dlf = ROOT / "rtl/dlf.sv"
    if not dlf.exists():
        pytest.fail("rtl/dlf.sv is missing")
    gears, delay = request.param
    done = subprocess.run(["iverilog", "-g2012", f"-Pdlf_driver.GEARS={gears}", f"-Pdlf_driver.DELAY={delay}",
                           "-o", str(out), str(dlf),
                           str(CASES / "dlf_driver.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"rtl/dlf.sv does not compile with the driver: {done.stdout + done.stderr}")
    return out, gears, delay


def run_verilog(vvp_gears, seq, cfg, tmp):
    vvp = vvp_gears[0]
    path = tmp / "seq.txt"
    edges = [e if isinstance(e, tuple) else (e, 0) for e in seq]
    path.write_text("\n".join(f"{b}{u}" for u, b in edges) + "\n")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+seq={path}", f"+n={len(seq)}",
                           *[f"+{k}={v}" for k, v in cfg.items()]], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [tuple(int(x) for x in line.split()[1:]) for line in done.stdout.splitlines() if line.startswith("code ")]
    assert len(rows) == len(seq), f"the driver printed {len(rows)} codes for {len(seq)} decisions"
    return rows


@pytest.mark.parametrize("cfg", CONFIGS, ids=[f"cfg{i}" for i in range(len(CONFIGS))])
def test_dlf_bit_true_against_rtl(dlf_vvp, cfg, tmp_path):
    for name, seq in dlf_sequences().items():
        rtl = run_verilog(dlf_vvp, seq, cfg, tmp_path)
        d = loop.Dlf(cfg["kp0"], cfg["kp1"], cfg["ki0"], cfg["ki1"], cfg["flips"], cfg["gear0"], cfg["dsm"],
                     cfg["preset"], gears=dlf_vvp[1], boost_gear=cfg["bgear"], delay=dlf_vvp[2])
        edges = [e if isinstance(e, tuple) else (e, 0) for e in seq]
        py = [d.step(u, boost=bool(b)) for u, b in edges]
        bad = [(i, a, b) for i, (a, b) in enumerate(zip(rtl, py)) if a != tuple(b)]
        assert not bad, f"{name}: {len(bad)} codes differ, first (edge, rtl, model): {bad[:3]}"


def test_dlf_sequences_reach_the_clamps(dlf_vvp, tmp_path):
    rtl = run_verilog(dlf_vvp, dlf_sequences()["clamps"], CONFIGS[4], tmp_path)
    fines = [r[0] for r in rtl]
    assert max(fines) == loop.FINE_MAX and min(fines) == 0


def test_dlf_known_steps():
    # preset 512, up for two edges, kp0 4, ki0 128 (half an LSB): acc 512 -> 511.5 -> 511
    d = loop.Dlf(4, 1, 128, 0, 100, 100, 0, 512, gears=1, delay=0)
    assert d.step(1) == (511 - 4, 0, 511, 0)       # integ 511 (511.5 truncated), fine 507, prop 0
    assert d.step(1) == (511 - 4, 0, 511, 0)
    assert d.step(0) == (511 + 4, 1, 511, 0)       # acc 511.5: integ 511, fine 515, prop 1
    # the same decisions with the integral one edge late (the decision register reads 0 first):
    # acc 512 -> 512.5 (the register's 0) -> 512 (the first 1) -> 511.5 (the second 1); the sign of
    # kp and prop follow each edge's own decision
    d = loop.Dlf(4, 1, 128, 0, 100, 100, 0, 512, gears=1)
    assert d.step(1) == (512 - 4, 0, 512, 0)
    assert d.step(1) == (512 - 4, 0, 512, 0)
    assert d.step(0) == (511 + 4, 1, 511, 0)       # acc 511.5 (the second 1)
    assert d.step(0) == (512 + 4, 1, 512, 0)       # acc 512 (the first 0, one edge late)
    assert (d.acc, d.up_q) == (512 * 256, 0)
    with pytest.raises(ValueError):
        loop.Dlf(4, 1, 128, 0, 100, 100, 0, 512, delay=2)
    with pytest.raises(ValueError):
        loop.Dlf(64, 0, 0, 0, 1, 1, 0, 0)          # kp does not fit in 6 bits
    # five gears halve kp0 and ki0 gear by gear, never below kp1 and ki1: 40, 20, 10, 5, then 3
    d = loop.Dlf(40, 3, 0, 0, 255, 2, 0, 512, gears=5)
    steps = [d.step(0)[0] - 512 for _ in range(12)]
    assert steps == [40, 40, 20, 20, 10, 10, 5, 5, 3, 3, 3, 3]


def test_dlf_boost_known_steps():
    # rtl/regs.sv's reset gains and boost gear 2, dsm off (fine = integ -+ kp), one decision for
    # both paths (delay 0): 5 + 4 * 4 alternating edges reach tracking; the boost edge is gear 2's
    # first: ki 255, kp 12, counts 1, 0
    d = loop.Dlf(48, 0, 1023, 4, 4, 500, 0, 512, boost_gear=2, delay=0)
    for k in range(21):
        d.step(k % 2)
    assert d.gear == 1 and d.g == 5
    d.step(1)
    acc = d.acc
    fine, prop, integ, gear = d.step(1, boost=True)
    assert d.acc == acc - 255 and fine == integ - 12 and gear == 0 and (d.g, d.cycles, d.flips) == (2, 1, 0)
    # alternating from there: 4 reversals in each of gears 2, 3, 4 (kp 12, 6, 3), then kp1 0
    steps = []
    for k in range(14):
        fine, prop, integ, gear = d.step(k % 2)
        steps.append(abs(fine - integ))
    assert steps == [12] * 4 + [6] * 4 + [3] * 4 + [0, 0]
    # boost gear 5 (or more) and a schedule that starts in tracking: a tracking edge, counts cleared
    for bg, g0 in ((5, 500), (7, 500), (2, 0)):
        d = loop.Dlf(48, 0, 1023, 4, 4, g0, 0, 512, boost_gear=bg, delay=0)
        for k in range(30):
            d.step(k % 2)
        d.step(1, boost=True)
        assert (d.g, d.cycles, d.flips) == (5, 1, 0)
    with pytest.raises(ValueError):
        loop.Dlf(48, 0, 1023, 4, 4, 500, 0, 512, boost_gear=8)


def test_dlf_boost_sequence_is_not_vacuous():
    # the bit-true comparison's boost sequence changes the codes (the boosts act)
    seq = dlf_sequences()["boosts"]
    a = loop.Dlf(48, 0, 1023, 4, 4, 500, 1, 512, boost_gear=2)
    b = loop.Dlf(48, 0, 1023, 4, 4, 500, 1, 512, boost_gear=2)
    with_boost = [a.step(u, boost=bool(x)) for u, x in seq]
    without = [b.step(u) for u, x in seq]
    assert sum(x for u, x in seq) >= 8
    assert sum(1 for p, q in zip(with_boost, without) if p != q) > 100


# ------------------------------------------------------------------------------------------------
# The time-domain model
def plain_model(**kw):
    gains = kw.pop("gains", loop.Gains(kp0=2, kp1=2, ki0=0, ki1=0, gear_flips=255, gear0_cycles=1023, dsm_en=0))
    base = dict(t0_ps=[200.0] * 8, tfine_ps=[0.05] * 8, tprop_ps=0.03, fll_bw_hz=1e18, offset_ps=0.0, meta_ps=0.0,
                jitter_ref_ps=0.0, gains=gains, latency_ps=0.0)
    base.update(kw)
    return loop.LoopModel(**base)


def test_phase_step_pure_proportional_closed_form():
    # No latency, no FLL lag, no integral path, kp 2 LSB of 0.05 ps and prop 0.03 ps; the preset code
    # puts the period with prop at 1/2 exactly at T/N = 250 ps: t0 = 250 - 1000 * 0.05 - 0.015.
    # The feedback leads by 100 ps (e = -100): every decision is "slow down" (fine + 2, prop 1), so
    # the period is 250 + 0.1 + 0.015 ps and e rises by N * 0.115 = 1.84 ps a cycle until it crosses
    # zero after 100 / 1.84 = 54.35 cycles (217.39 ns).
    model = plain_model(t0_ps=[199.985] * 8)
    fine = 1000
    assert model.preset_for() == fine
    res = loop.step_response(model, 100.0, fine, cycles=80)
    e = res["run"]["e"]
    k = np.arange(55)
    assert e[:55] == pytest.approx(-100 + 1.84 * k, abs=1e-9)
    assert res["zero_cross_ns"] == pytest.approx(100 / 1.84 * 4, rel=1e-9)
    # then the loop limit-cycles about zero by one step each way
    assert np.max(np.abs(e[56:])) <= 1.84 + 1e-9
    # the frequency excursion: the slow step 1/(250.115 ps) while it pulls in (-1.8392 MHz), then the
    # limit cycle's fast step 1/(249.885 ps) (+1.8408 MHz), the larger
    assert res["peak_freq_mhz"] == pytest.approx((1e12 / 249.885 - 4e9) / 1e6, rel=1e-6)
    assert np.max(np.abs(res["run"]["f_hz"][:54] - 4e9)) / 1e6 == pytest.approx((4e9 - 1e12 / 250.115) / 1e6, rel=1e-6)


def test_phase_step_direction():
    # a lagging feedback (e > 0) must speed up: the error falls
    model = plain_model(t0_ps=[199.985] * 8)
    run = model.simulate(20, 1000, e0_ps=50.0, noise=False)
    assert run["e"][1] == pytest.approx(50.0 - 1.84, abs=1e-9)
    assert run["up"][0] == 1


def test_latency_and_lag_slow_the_first_step():
    # with the code acting 2.75 ns after the edge (falling edge plus d_cosim) only 1.25 ns of the
    # first cycle run on the new code
    model = plain_model(t0_ps=[199.985] * 8, latency_ps=2750.0)
    run = model.simulate(3, 1000, e0_ps=-100.0, noise=False)
    # until the new code acts the preset runs with prop 1: period 250.015, so e gains
    # 16 (0.015 * 2750 + 0.115 * 1250) / 4000
    step0 = 16 * (0.015 * 2750 + 0.115 * 1250) / 4000
    assert run["e"][1] == pytest.approx(-100 + step0, abs=1e-9)


def test_latency_of_two_cycles_or_more_is_refused():
    # the model holds a decision acting within the cycle after it or the one after that (a
    # one-cycle pipeline of the code): just inside two cycles runs, and so do a cycle and just
    # above; two cycles, more, or less than zero are refused where the model is made, and where it
    # runs after a change
    for good in (3999.0, 4000.0, 4001.0, 7999.0):
        inside = plain_model(latency_ps=good, fll_bw_hz=200e6)
        assert np.all(np.isfinite(inside.simulate(50, 1000, e0_ps=-100.0, noise=False)["e"]))
        assert np.isfinite(abs(inside.open_loop(1e6, 1e11)))
        loop.run_self_adjust([inside, inside], 1000, 144, 8, cycles=10)
    for bad in (8000.0, 8001.0, 12000.0, -1.0, float("nan")):
        with pytest.raises(ValueError, match="latency"):
            plain_model(latency_ps=bad)
        model = plain_model(fll_bw_hz=200e6)
        model.latency_ps = bad
        with pytest.raises(ValueError, match="latency"):
            model.simulate(10, 1000, noise=False)
        with pytest.raises(ValueError, match="latency"):
            model.open_loop(1e6, 1e11)
        with pytest.raises(ValueError, match="latency"):
            loop.run_self_adjust([model, model], 1000, 144, 8, cycles=10)
    with pytest.raises(ValueError, match="two reference cycles"):
        loop.check_latency(8000.0, 4000.0)
    assert loop.latency_split(7999.0, 4000.0) == (1, 3999.0)
    assert loop.latency_split(4000.0, 4000.0) == (1, 0.0)
    assert loop.latency_split(3999.0, 4000.0) == (0, 3999.0)


def test_default_latency_carries_the_csw_capture():
    # the falling edge (2 ns), d_cosim's output (0.75 ns) and 2.5 periods of phi = fout / 2: at
    # 4 GHz (N 16) 2000 + 750 + 1250 = 4000 ps, a cycle of pipeline and tau 0; at 5 GHz (N 20)
    # 2.5 x 400 ps, 3750 ps; at 3 GHz (N 12) 2.5 x 666.7 ps, 4416.7 ps. A phi period of 1 / f
    # would give 3375 ps at 4 GHz, one of 4 / f 5250 ps.
    assert loop.CAPTURE_PHI == 2.5
    model = plain_model(latency_ps=None)
    assert model.f0_hz == pytest.approx(4e9, rel=1e-12)
    assert model.latency_ps == pytest.approx(4000.0, abs=1.0)
    assert loop.latency_split(model.latency_ps, model.t_ref_ps) == (1, pytest.approx(0.0, abs=1e-9))
    assert plain_model(latency_ps=None, n_div=20).latency_ps == pytest.approx(3750.0, abs=1.0)
    assert plain_model(latency_ps=None, n_div=12).latency_ps == pytest.approx(2750 + 5000 / 3, abs=1.0)
    # the model bench's models (from_figures, from_params) take the default
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    assert loop.LoopModel.from_params(p, 0).latency_ps == pytest.approx(4000.0, abs=1.0)
    with pytest.raises(ValueError):
        loop.default_latency_ps(0.0)


def test_latency_above_a_cycle_first_steps():
    # as test_latency_and_lag_slow_the_first_step, with the code one cycle later: the whole first
    # cycle runs on the preset (250.015 ps, e gains 16 x 0.015), and the first decision's code
    # (fine + 2: 250.115 ps) acts from tau = 1250 ps into the second
    model = plain_model(t0_ps=[199.985] * 8, latency_ps=5250.0)
    run = model.simulate(4, 1000, e0_ps=-100.0, noise=False)
    assert run["e"][1] == pytest.approx(-100 + 16 * 0.015, abs=1e-9)
    assert run["e"][2] == pytest.approx(run["e"][1] + 16 * (0.015 * 1250 + 0.115 * 2750) / 4000, abs=1e-9)
    assert run["e"][3] == pytest.approx(run["e"][2] + 16 * 0.115, abs=1e-9)
    # the record is the decision's code, at its edge
    assert list(run["fine"][:2]) == [1002, 1002]
    # a latency of one cycle exactly: the first decision's code runs the whole second cycle
    run = plain_model(t0_ps=[199.985] * 8, latency_ps=4000.0).simulate(3, 1000, e0_ps=-100.0, noise=False)
    assert run["e"][2] - run["e"][1] == pytest.approx(16 * 0.115, abs=1e-9)
    assert run["e"][1] == pytest.approx(-100 + 16 * 0.015, abs=1e-9)


class DelayedDlf(loop.Dlf):
    """The loop filter with its codes handed out one edge late (the first edge: the preset's), the
    filter's own state (the gear, the integral) as the real one's: a one-cycle pipeline by hand."""

    def __init__(self, *args, **kw):
        super().__init__(*args, **kw)
        self.pending = (self.fine, self.prop)

    def step(self, up, boost=False):
        fine, prop, integ, gear = super().step(up, boost=boost)
        (fine, prop), self.pending = self.pending, (fine, prop)
        return fine, prop, integ, gear


@pytest.mark.parametrize("x_ps", [0.0, 1250.0, 3999.0])
def test_latency_above_a_cycle_is_the_code_delayed_by_hand(monkeypatch, x_ps):
    # latency T_ref + x against latency x with the loop filter's codes delayed one edge by hand:
    # the same time error, cycle by cycle, with the FLL's lag, the integral path, the acquisition
    # gears, the detector's noise and the DCO's wander on (one seed)
    gains = loop.Gains(kp0=16, kp1=1, ki0=256, ki1=8, gear_flips=4, gear0_cycles=40, dsm_en=1)
    late = plain_model(t0_ps=[199.985] * 8, gains=gains, fll_bw_hz=150e6, meta_ps=0.5, jitter_ref_ps=1.0,
                       latency_ps=4000.0 + x_ps)
    ref = replace(late, latency_ps=x_ps)
    a = late.simulate(3000, 990, e0_ps=-120.0, noise=True, seed=4)
    a_adjust = loop.run_self_adjust([late, late], 990, 144, 8, cycles=3000, seed=5, run_boost=20)
    plain = ref.simulate(3000, 990, e0_ps=-120.0, noise=True, seed=4)
    monkeypatch.setattr(loop, "Dlf", DelayedDlf)
    b = ref.simulate(3000, 990, e0_ps=-120.0, noise=True, seed=4)
    b_adjust = loop.run_self_adjust([ref, ref], 990, 144, 8, cycles=3000, seed=5, run_boost=20)
    assert np.max(np.abs(a["e"] - b["e"])) < 1e-9
    assert np.max(np.abs(a["f_hz"] - b["f_hz"])) < 1e-3
    assert np.max(np.abs(a_adjust[0] - b_adjust[0])) < 1e-9 and a_adjust[3] == b_adjust[3]
    # and not vacuous: the pipeline changes the run against latency x with the filter undelayed
    assert np.max(np.abs(a["e"] - plain["e"])) > 1.0


def test_latency_across_a_cycle_is_continuous():
    # a code acting at the very end of cycle k and one acting at the start of cycle k + 1 are the
    # same loop: 1 fs either side of a cycle gives the same series and open loop to 1e-6
    gains = loop.Gains(kp0=16, kp1=1, ki0=256, ki1=8, gear_flips=4, gear0_cycles=40, dsm_en=1)
    runs = [plain_model(t0_ps=[199.985] * 8, gains=gains, fll_bw_hz=150e6, latency_ps=lat)
            for lat in (4000.0 - 1e-3, 4000.0)]
    e = [m.simulate(2000, 990, e0_ps=-120.0, noise=False)["e"] for m in runs]
    assert np.max(np.abs(e[0] - e[1])) < 1e-3
    for f in (1e5, 3e6, 40e6):
        assert runs[0].open_loop(f, 1e11) == pytest.approx(runs[1].open_loop(f, 1e11), rel=1e-6)


def test_linearised_loop_above_a_cycle_has_one_more_delay():
    # OL of (4) with latency T + x is OL with latency x times z^-1; and with no lag (H_S =
    # tau z^-1 + T - tau) the hand value K g z^-1 (tau z^-1 + T - tau) / (P0 (z - 1))
    gains = loop.Gains(kp0=2, kp1=2, ki0=64, ki1=64, gear_flips=255, gear0_cycles=1023, dsm_en=0)
    for x in (0.0, 1250.0, 3000.0):
        below = plain_model(gains=gains, fll_bw_hz=50e6, latency_ps=x)
        above = plain_model(gains=gains, fll_bw_hz=50e6, latency_ps=4000.0 + x)
        for f in (1e5, 3e6, 40e6, 120e6):
            z = np.exp(2j * np.pi * f * 4e-9)
            assert above.open_loop(f, 1e11) == pytest.approx(below.open_loop(f, 1e11) / z, rel=1e-12)
    k, t, tau = 1e11 * 1e-12, 4000.0, 1250.0
    plain = plain_model(gains=gains, latency_ps=t + tau)
    g_p, g_i = plain.g_p(), plain.g_i()
    for f in (1e5, 3e6, 40e6):
        z = np.exp(2j * np.pi * f * 4e-9)
        g = g_p + g_i / (z - 1)
        hand = k * g * (tau / z + t - tau) / z / (t / 16 * (z - 1))
        assert plain.open_loop(f, 1e11) == pytest.approx(hand, rel=1e-9)


def test_series_and_linearised_bandwidth_agree_above_a_cycle():
    # the test input's tt parameters (low-noise mode, 1.07 ps of wander a cycle) with three times
    # the prop step (about 12 MHz, where a cycle of delay costs 17 degrees): the time series'
    # bandwidth (its sigma, then |OL| = 1) and the linearised loop's (model/budget.py pll_budget,
    # its sigma solved through 1 / (1 + OL)) fall together with the latency, and agree within 3 %
    # below a cycle (2750 ps: series 11.9, linear 11.6 MHz, estimates) as above it (5250 ps:
    # 10.4 and 10.2 MHz). Seeds 1 and 2, about 4 s of one core.
    from model import budget
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    base = loop.LoopModel.from_params(p, 0)
    f = np.logspace(3, math.log10(125e6), 400)
    ratio = {}
    for lat in (2750.0, 5250.0):
        m = replace(base, latency_ps=lat, tprop_ps=3 * base.tprop_ps)
        series = np.mean([loop.bandwidth_from_series(m, loop.locked_run(m, seed=s))[0] for s in (1, 2)])
        wander = (m.jitter_ref_ps * 1e-12) ** 2 * 250e6 * m.f0_hz ** 2 / f ** 2    # L of the random walk
        linear = budget.pll_budget(f, wander, np.zeros_like(f), m)["f_u_hz"]
        ratio[lat] = (series, linear)
        assert series / linear == pytest.approx(1.0, abs=0.05), lat
    (s_below, l_below), (s_above, l_above) = ratio[2750.0], ratio[5250.0]
    assert (s_above / l_above) / (s_below / l_below) == pytest.approx(1.0, abs=0.03)
    # both fall by the same 10 to 15 % from below a cycle to above it
    assert 0.85 < s_above / s_below < 0.92 and 0.85 < l_above / l_below < 0.92
    assert s_above / s_below == pytest.approx(l_above / l_below, abs=0.03)


def test_integral_path_one_edge_late_in_the_linearised_loop():
    # int_delay 1 (the RTL's decision register): the integral term of (4) is g_i z^-1 / (1 - z^-1),
    # so the open loop's ratio to int_delay 0's is (g_p + g_i / (z - 1)) / (g_p + g_i z / (z - 1))
    gains = loop.Gains(kp0=2, kp1=2, ki0=64, ki1=64, gear_flips=255, gear0_cycles=1023, dsm_en=0)
    late = plain_model(gains=gains, fll_bw_hz=50e6, latency_ps=2750.0)
    now = plain_model(gains=gains, fll_bw_hz=50e6, latency_ps=2750.0, int_delay=0)
    assert late.int_delay == 1
    g_p, g_i = late.g_p(), late.g_i()
    assert (g_p, g_i) == (pytest.approx(2 * 0.05 + 0.015), pytest.approx(0.25 * 0.05))
    for f in (1e5, 3e6, 40e6):
        z = np.exp(2j * np.pi * f * 4e-9)
        ratio = late.open_loop(f, 1e11) / now.open_loop(f, 1e11)
        assert ratio == pytest.approx((g_p + g_i / (z - 1)) / (g_p + g_i * z / (z - 1)), rel=1e-9)
    # the delay costs phase only where the integral path counts: at 40 MHz less than at 100 kHz
    assert abs(late.open_loop(40e6, 1e11)) != abs(now.open_loop(40e6, 1e11))
    with pytest.raises(ValueError, match="int_delay"):
        plain_model(int_delay=2)


def test_simulate_steps_the_integral_one_edge_late():
    # a loop whose decisions all say up (e > 0): the proportional step acts at the first edge, the
    # integral (ki 128 = half an LSB a decision) one edge later
    gains = loop.Gains(kp0=2, kp1=2, ki0=128, ki1=128, gear_flips=255, gear0_cycles=1023, dsm_en=0)
    run = plain_model(gains=gains).simulate(3, 1000, e0_ps=500.0, noise=False)
    assert list(run["fine"]) == [998, 998, 997]     # acc 1000.5 (the register's 0), 1000, 999.5
    assert list(run["integ"]) == [1000, 1000, 999]
    now = plain_model(gains=gains, int_delay=0).simulate(3, 1000, e0_ps=500.0, noise=False)
    assert list(now["fine"]) == [997, 997, 996]     # acc 999.5, 999, 998.5


def test_noise_random_walk_and_series_jitter():
    # open loop (no decision acts): the error is a random walk of jitter_ref a cycle
    model = plain_model(t0_ps=[199.985] * 8, jitter_ref_ps=1.0)
    run = model.simulate(20000, 1000, noise=True, closed_from=10 ** 9)
    steps = np.diff(run["e"])
    assert np.std(steps) == pytest.approx(1.0 * 1e0, rel=0.03)


def test_series_jitter_of_a_white_sequence():
    # white time error of 2 ps rms sampled at 250 MHz: the band 100 kHz..100 MHz holds 99.9/125 of it
    rng = np.random.default_rng(5)
    e = rng.normal(0, 2.0, 2 ** 16)
    assert loop.series_jitter(e) == pytest.approx(2e-12 * math.sqrt(99.9 / 125), rel=0.03, abs=0)


def test_bandwidth_from_series_noise_dominated():
    # sigma 3 ps, limit cycle negligible: G = 2, K = 2 / (sqrt(2 pi) 3 ps)
    model = plain_model(gains=loop.Gains(0, 0, 0, 0, 1, 1), tprop_ps=0.04)
    rng = np.random.default_rng(2)
    e = rng.normal(0, 3.0, 100000)
    bw, sigma, g = loop.bandwidth_from_series(model, e)
    assert sigma == pytest.approx(3e-12, rel=0.01, abs=0)
    assert g == pytest.approx(2.0, abs=0.01)
    assert bw == pytest.approx(3.38734e6, rel=0.02)


# ------------------------------------------------------------------------------------------------
# Parameter files
def test_read_params_fixture():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    assert p["corner"] == "tt" and p["tprop_ps_lp0"] > 0


def write_variant(tmp_path, transform):
    text = (CASES / "make_params/expected_tt.txt").read_text()
    path = tmp_path / "p.txt"
    path.write_text(transform(text))
    return path


@pytest.mark.parametrize("name, transform, match", [
    ("missing key", lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("tprop_ps_lp1")), "lacks"),
    ("garbled line", lambda t: t + "fll_bw_hz_lp0\n", "not `key value`"),
    ("repeated key", lambda t: t + "div_delay_ps 30\n", "repeats"),
    ("not a number", lambda t: t.replace("pfd_meta_ps ", "pfd_meta_ps x"), "not a number"),
    ("bad corner", lambda t: t.replace("corner tt", "corner nokit"), "corner"),
])
def test_read_params_rejects(tmp_path, name, transform, match):
    path = write_variant(tmp_path, transform)
    with pytest.raises(loop.ParamsError, match=match):
        loop.read_params(path)


def test_read_params_missing_file(tmp_path):
    with pytest.raises(loop.ParamsError, match="missing"):
        loop.read_params(tmp_path / "none.txt")


def fixture_build(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASES / "make_params/build", build)
    return build


def test_make_params_from_fixture(tmp_path, monkeypatch):
    # the fixture's tuning runs are at -40 and 105 C: tt (25 C) interpolates between them
    build = fixture_build(tmp_path)
    monkeypatch.setattr(make_params, "ROOT", tmp_path)
    values, notes, sources = make_params.generate("tt", build)
    expected = loop.read_params(CASES / "make_params/expected_tt.txt")
    for key in loop.PARAM_KEYS:
        if key == "corner":
            assert values[key] == "tt"
        else:
            # the table's frequencies have 7 digits (as the tuning bench writes them): a period to
            # ~3e-5 ps, so the differences (tfine over 1023 codes, the 0.03 ps prop step) to ~1e-3
            rel = 3e-3 if key.startswith(("tprop", "tfine")) else 1e-5
            assert values[key] == pytest.approx(expected[key], rel=rel), key
    assert any("interpolated" in n for n in notes)
    text = make_params.format_params(values, notes, sources)
    assert text.startswith("# generated by model/make_params.py")
    out = tmp_path / "tt.txt"
    out.write_text(text)
    assert loop.read_params(out)["t0_ps_lp0_band3"] == pytest.approx(expected["t0_ps_lp0_band3"], rel=1e-5)


def test_make_params_hand_values(tmp_path, monkeypatch):
    # band 0 at -40 C: fine 0 at 5.2 GHz, fine 1023 at 4.9 GHz; at 105 C 5.1 and 4.8 GHz (the
    # fixture's table): t0 at 25 C = (1e12/5.2e9 * 80 + 1e12/5.1e9 * 65) / 145
    build = fixture_build(tmp_path)
    monkeypatch.setattr(make_params, "ROOT", tmp_path)
    values, _, _ = make_params.generate("tt", build)
    t0 = (1e12 / 5.2e9 * 80 + 1e12 / 5.1e9 * 65) / 145
    assert values["t0_ps_lp0_band0"] == pytest.approx(t0, rel=1e-9)
    assert values["fll_bw_hz_lp1"] == pytest.approx(5.5e7, rel=1e-9)
    assert values["pfd_offset_ps"] == pytest.approx(1.25, rel=1e-9)
    assert values["jitter_ref_ps_lp1"] == pytest.approx(1.3, rel=1e-9)


@pytest.mark.parametrize("damage", ["no_fll", "garbled_table", "no_meta_key", "no_model"])
def test_make_params_fails_on_missing_or_garbled(tmp_path, monkeypatch, damage):
    build = fixture_build(tmp_path)
    monkeypatch.setattr(make_params, "ROOT", tmp_path)
    spec = build / "oscsampclk/spec"
    if damage == "no_fll":
        shutil.rmtree(spec / "fll")
    elif damage == "garbled_table":
        table = spec / "tuning/tt_temp_-40/dco_table.csv"
        table.write_text(table.read_text().replace("5.200000e+09", "fast"))
    elif damage == "no_meta_key":
        meta = spec / "offset/tt/offset_meta.txt"
        meta.write_text("\n".join(l for l in meta.read_text().splitlines() if not l.startswith("pfd_meta_ps")))
    elif damage == "no_model":
        shutil.rmtree(spec / "model")
    with pytest.raises(make_params.GenError):
        make_params.generate("tt", build)


# ------------------------------------------------------------------------------------------------
# The bench's measurements on signals with known answers
def test_rising_edges_and_block_periods():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    e = pll.rising_edges(t, v, 0.35)
    assert np.diff(e) == pytest.approx(np.full(len(e) - 1, 250e-12), abs=1e-15)
    _, p = pll.block_periods(e, 1e-9)
    assert p == pytest.approx(np.full(len(p), 250e-12), abs=1e-15)
    with pytest.raises(pll.BenchError):
        pll.rising_edges(t, np.zeros_like(t), 0.35)


def test_fit_slope_recovers_a_known_step():
    # 30 edges: d(n) = 0.3 ps + 0.05 ps n plus a seeded 0.05 ps rms of edge noise; the slope's
    # standard error is 0.05 / sqrt(sum (n - mean)^2) = 0.05 / 47.7 ps
    rng = np.random.default_rng(4)
    d = 0.3e-12 + 0.05e-12 * np.arange(30) + rng.normal(0, 0.05e-12, 30)
    s, se = pll.fit_slope(d)
    assert se == pytest.approx(0.05e-12 / math.sqrt(np.sum((np.arange(30) - 14.5) ** 2)), rel=0.3, abs=0)
    assert s == pytest.approx(0.05e-12, abs=3 * se)
    assert pll.fit_slope(-d)[0] == pytest.approx(-s, rel=1e-9, abs=0)
    with pytest.raises(pll.BenchError):
        pll.fit_slope([1.0, 2.0])


def test_preset_from_params_picks_the_inner_band():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    band, fine = pll.preset_from_params(p)
    code = (250.0 - p[f"t0_ps_lp0_band{band}"]) / p[f"tfine_ps_lp0_band{band}"]
    assert fine == round(code) and 0 <= fine <= loop.FINE_MAX


def drift_figures(p):
    """A run's figures that agree with the params exactly (every compared figure there)."""
    band, fine = pll.preset_from_params(p)
    fig = {"band": band, "fine": fine, "div_delay_ps": p["div_delay_ps"], "fll_own": {}}
    for lp in (0, 1):
        fig[f"lp{lp}"] = {"period_ps": p[f"t0_ps_lp{lp}_band{band}"] + fine * p[f"tfine_ps_lp{lp}_band{band}"],
                          "tfine_ps": p[f"tfine_ps_lp{lp}_band{band}"], "tprop_ps": p[f"tprop_ps_lp{lp}"],
                          "tprop_charge_ps": p[f"tprop_ps_lp{lp}"],
                          "fll_bw_hz": p[f"fll_bw_hz_lp{lp}"], "jitter_ref_ps": p[f"jitter_ref_ps_lp{lp}"]}
        fig["fll_own"][f"lp{lp}"] = {"bw_hz": p[f"fll_bw_hz_lp{lp}"]}
    return fig


def test_param_drift_reports_the_largest():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    band = pll.preset_from_params(p)[0]
    fig = drift_figures(p)
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(0.0, abs=1e-9)
    fig["lp1"]["jitter_ref_ps"] = p["jitter_ref_ps_lp1"] / 1.25   # committed 25 % above the measured
    fig["lp0"]["tfine_ps"] = p[f"tfine_ps_lp0_band{band}"] * 1.1  # committed 9.1 % below
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(25.0, rel=1e-9)
    fig["lp1"]["jitter_ref_ps"] = p["jitter_ref_ps_lp1"]
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(100 * 0.1 / 1.1, rel=1e-9)
    # the prop step of the copies' edges is listed, not compared
    fig["lp0"]["tprop_ps"] = p["tprop_ps_lp0"] * 3
    largest, table = pll.param_drift_pct(p, fig)
    assert largest == pytest.approx(100 * 0.1 / 1.1, rel=1e-9)
    assert any(r[0] == "tprop lp0 (edges)" and not r[4] and r[3] > 60 for r in table)


@pytest.mark.parametrize("lp", [0, 1])
def test_param_drift_compares_the_prop_step_by_charge(lp):
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    fig = drift_figures(p)
    # the committed step 12.5 % above the measured one (the earlier cell against the new one)
    fig[f"lp{lp}"]["tprop_charge_ps"] = p[f"tprop_ps_lp{lp}"] / 1.125
    largest, table = pll.param_drift_pct(p, fig)
    assert largest == pytest.approx(12.5, rel=1e-9)
    row = next(r for r in table if r[0] == f"tprop lp{lp} (charge)")
    assert row[4] and row[1] == p[f"tprop_ps_lp{lp}"] and row[3] == pytest.approx(12.5, rel=1e-9)
    # half the step (the edges' reading at ff): 100 %, whichever side
    fig[f"lp{lp}"]["tprop_charge_ps"] = p[f"tprop_ps_lp{lp}"] * 2
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(50.0, rel=1e-9)
    fig[f"lp{lp}"]["tprop_charge_ps"] = p[f"tprop_ps_lp{lp}"] / 2
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("lp", [0, 1])
def test_param_drift_compares_the_fll_bandwidth(lp):
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    fig = drift_figures(p)
    fig["fll_own"][f"lp{lp}"]["bw_hz"] = p[f"fll_bw_hz_lp{lp}"] * 1.25   # committed 20 % below
    largest, table = pll.param_drift_pct(p, fig)
    assert largest == pytest.approx(20.0, rel=1e-9)
    assert next(r for r in table if r[0] == f"fll_bw lp{lp}")[4]
    # the larger of two drifts, in both orders
    fig["lp0"]["tprop_charge_ps"] = p["tprop_ps_lp0"] / 1.1
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(20.0, rel=1e-9)
    fig["fll_own"][f"lp{lp}"]["bw_hz"] = p[f"fll_bw_hz_lp{lp}"] * 1.05
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("spoil", [
    lambda f: f["lp0"].pop("tprop_charge_ps"),
    lambda f: f["lp1"].__setitem__("tprop_charge_ps", float("nan")),
    lambda f: f["lp1"].__setitem__("tprop_charge_ps", -0.04),
    lambda f: f["lp0"].__setitem__("tprop_charge_ps", None),
    lambda f: f.pop("fll_own"),
    lambda f: f["fll_own"].pop("lp1"),
    lambda f: f["fll_own"]["lp0"].__setitem__("bw_hz", 0.0),
    lambda f: f["fll_own"]["lp0"].__setitem__("bw_hz", "2e8"),
])
def test_param_drift_fails_without_a_compared_figure(spoil):
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    fig = drift_figures(p)
    spoil(fig)
    with pytest.raises(pll.BenchError):
        pll.param_drift_pct(p, fig)


def test_prop_share_from_log_known_answer():
    # the tuning bench's log lines (tt -40 C, band 2 fine 0): the .meas results, then print's warning
    text = ("q_a                 =   -4.80000e-12 from=  1.80145e-09 to=  7.20580e-09\n"
            "q_b                 =   -4.80072e-12 from=  1.80145e-09 to=  7.20580e-09\n"
            "Warning from checkvalid: vector q_a is not available or has zero length.\n")
    assert pll.prop_share_from_log(text) == pytest.approx(1.5e-4, rel=1e-6)


@pytest.mark.parametrize("text", [
    "q_a = -4.8e-12\nq_b = -4.79928e-12\n",           # prop 1 draws less: swapped
    "q_a = -4.8e-12\nq_b = -4.8e-12\n",               # no step
    "q_a = 4.8e-12\nq_b = 4.80072e-12\n",             # positive charges: the wrong sign
    "q_a = -4.8e-12\n",                               # q_b missing
    "",                                                # nothing printed
    "q_a = -4.8e-12\nq_b = garbled\n",
    "q_a = -4.8e-12\nq_b = -4.80072e-12\nq_b = -4.9e-12\n",   # twice
    "q_a = nan\nq_b = -4.80072e-12\n",
])
def test_prop_share_from_log_refuses(text):
    with pytest.raises(pll.BenchError):
        pll.prop_share_from_log(text)


def test_prop_deck_codes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/x/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    text = pll.prop_deck(1, 5, 0b1000000011, 0.1351, 250e-12)
    line = next(l for l in text.splitlines() if l.startswith(".param c_"))
    values = dict(kv.split("=") for kv in line.split()[1:])
    assert values["c_lp"] == "1" and (values["c_band0"], values["c_band1"], values["c_band2"]) == ("1", "0", "1")
    assert [values[f"c_fine{i}"] for i in range(10)] == ["1", "1", "0", "0", "0", "0", "0", "0", "0", "1"]
    assert float(values["vs_bank"]) == pytest.approx(0.1351, abs=0) and float(values["t_ck"]) == pytest.approx(250e-12, abs=0)
    assert "c_prop" not in values      # each bank sets its own prop
    assert '.include "/x/header.spice"' in text and '.include "/x/cells.spice"' in text and "@" not in text
    for vs, period in ((0.0, 250e-12), (0.13, -1.0)):
        with pytest.raises(pll.BenchError):
            pll.prop_deck(0, 2, 512, vs, period)


class FakeFit:
    def __init__(self, bw, f0=4.0e9, step=-45e6, order=1):
        self.bandwidth_hz, self.bw1_hz, self.f0_hz, self.step_hz, self.order = bw, bw, f0, step, order


def fake_fll_bench(f_points, bw=(2.0e8, 1.2e8), fail=None):
    """A stand-in for benches/fll.py: measure() returns the next frequency of f_points (lp 0's
    point) and the bandwidths bw; the codes asked for are recorded."""
    import types
    import dco_closed
    import fll_fit
    asked = []

    def measure(target, band, fine, start, notes):
        asked.append((band, fine, dict(start["vs"]), start["vctrl"]))
        if fail:
            raise fail
        f = f_points[len(asked) - 1]
        out = {lp: (FakeFit(bw[lp], f0=f), {"f": f}) for lp in (0, 1)}
        return fine, fine + 64, out

    # the start state as the fll bench takes it: by process and temperature, vs from the replica's Vsw
    dc = types.SimpleNamespace(RUNS=[], BAND_STEP_LSB=674, bias_vsw=lambda: {0: 0.121, 1: 0.147},
                               start_state=lambda process, temp, vsw: {"vctrl": 0.39 if process == "ss" else 0.36,
                                                                       "vs": {lp: v + 0.013 for lp, v in vsw.items()}},
                               split_code=dco_closed.split_code,
                               BenchError=dco_closed.BenchError)
    bench = types.SimpleNamespace(dc=dc, measure=measure, F_TOL=0.02, STEP_LSB=64, fll_fit=fll_fit,
                                  first_code=lambda f, r, c, process, temp: 2 * 674 + 600)
    return bench, asked


def fll_env(monkeypatch, process="tt", temp="25"):
    monkeypatch.setenv("SIGNOFF_RFAC", "1.0")
    monkeypatch.setenv("SIGNOFF_CFAC", "1.0")
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)


def test_fll_bandwidth_own_known_answer(monkeypatch):
    fll_env(monkeypatch)
    bench, asked = fake_fll_bench([4.03e9])
    own = pll.fll_bandwidth_own(bench)
    assert own["lp0"]["bw_hz"] == 2.0e8 and own["lp1"]["bw_hz"] == 1.2e8     # each mode its own, not swapped
    # the fll bench's code and its start state (the replica's Vsw + 13 mV, vctrl by process)
    assert asked[0][:2] == (2, 600) and asked[0][3] == 0.36
    assert asked[0][2] == pytest.approx({0: 0.134, 1: 0.160}, abs=1e-12)
    fll_env(monkeypatch, process="ss", temp="105")
    bench, asked = fake_fll_bench([4.03e9])
    pll.fll_bandwidth_own(bench)
    assert asked[0][3] == 0.39                                                # the corner's own start


def test_fll_bandwidth_own_corrects_the_code_once(monkeypatch):
    fll_env(monkeypatch)
    # 3 % fast: one more run at the code that the step's slope gives (more code, lower frequency)
    bench, asked = fake_fll_bench([4.12e9, 4.01e9])
    own = pll.fll_bandwidth_own(bench)
    assert len(asked) == 2 and own["lp0"]["bw_hz"] == 2.0e8
    slope = (1 / (4.12e9 - 45e6) - 1 / 4.12e9) / 64
    code = 2 * 674 + 600 + (1 / 4e9 - 1 / 4.12e9) / slope
    assert (asked[1][0] * 674 + asked[1][1]) == pytest.approx(code, abs=1.0) and asked[1][1] > 600
    bench, asked = fake_fll_bench([4.12e9, 4.12e9])
    with pytest.raises(pll.BenchError):
        pll.fll_bandwidth_own(bench)


def test_fll_bandwidth_own_fails_on_a_failed_fit(monkeypatch):
    # a response that can't be fitted, or a bandwidth that is not a number: no figure (FllFigureError,
    # which costs param_drift its figure only); a failed simulation stops the bench (BenchError)
    fll_env(monkeypatch)
    import dco_closed
    import fll_fit
    bench, _ = fake_fll_bench([4.0e9], fail=fll_fit.FitError("the response does not settle"))
    with pytest.raises(pll.FllFigureError, match="does not settle"):
        pll.fll_bandwidth_own(bench)
    bench, _ = fake_fll_bench([4.0e9], bw=(float("nan"), 1.2e8))
    with pytest.raises(pll.FllFigureError, match="lp0"):
        pll.fll_bandwidth_own(bench)
    bench, _ = fake_fll_bench([4.12e9, 4.12e9])
    with pytest.raises(pll.FllFigureError, match="after a correction"):
        pll.fll_bandwidth_own(bench)
    bench, _ = fake_fll_bench([4.0e9], fail=dco_closed.BenchError("ngspice exited with 1"))
    with pytest.raises(pll.BenchError, match="ngspice") as caught:
        pll.fll_bandwidth_own(bench)
    assert not isinstance(caught.value, pll.FllFigureError)


def test_param_drift_fails_on_the_fll_bandwidths_error():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    fig = drift_figures(p)
    fig["fll_own"] = {"error": "the FLL's step at 4 GHz: not settled when stepped"}
    with pytest.raises(pll.BenchError, match="not settled when stepped"):
        pll.param_drift_pct(p, fig)


def model_bench_run(monkeypatch, tmp_path, capsys, fll_own):
    """main_model on a run's figures that agree with the params (drift_figures), the budget, the
    loop model, the lock time and the self-adjustment stood in for: what it prints."""
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    figures = drift_figures(p)
    figures |= {"vdd": 0.7, "fll_own": fll_own}
    for lp in (0, 1):
        figures[f"lp{lp}"] |= {"tprop_resolved": True, "currents_a": {"ring": 1e-3 * (2 - lp)}}
    mode = {"jitter_linear_ps": 3.1, "bw_series_mhz": 2.9, "readings": {"one_sided": {"bw_series_mhz": 5.1}}}
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(pll, "params_path", lambda corner: CASES / "make_params/expected_tt.txt")
    monkeypatch.setattr(pll, "logic_power_w", lambda: (7.0e-4, {"power_w": 7.0e-4}))
    monkeypatch.setattr(pll, "measure_blocks", lambda corner: json.loads(json.dumps(figures)))
    monkeypatch.setattr(pll, "budget_figures", lambda figs, prop_scale=None: {"lownoise": mode, "lowpower": mode})
    monkeypatch.setattr(pll, "bandwidth_spread_lines", lambda res: [])
    monkeypatch.setattr(pll, "lock_time_us", lambda corner: 2.5)
    monkeypatch.setattr(pll, "adjust_dev_pct", lambda figs: figs.__setitem__("self_adjust", {}) or 10.0)
    monkeypatch.setattr(loop, "DESIGN_PROP_SCALE", 1.0)
    pll.main_model()
    out = capsys.readouterr()
    return dict(re.findall(r"^(\w+) = (\S+)$", out.out, flags=re.M)), out.err


def test_model_bench_without_the_fll_figure_prints_every_row_but_model_params(monkeypatch, tmp_path, capsys):
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    whole = {f"lp{lp}": {"bw_hz": p[f"fll_bw_hz_lp{lp}"]} for lp in (0, 1)}
    rows, _ = model_bench_run(monkeypatch, tmp_path, capsys, whole)
    assert float(rows["param_drift_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(rows["jitter_lownoise_ps"]) == pytest.approx(3.1, abs=1e-9)
    rows, err = model_bench_run(monkeypatch, tmp_path, capsys, {"error": "the FLL's step at 4 GHz: not settled"})
    assert "param_drift_pct" not in rows and "not settled" in err
    assert {"jitter_lownoise_ps", "jitter_lowpower_ps", "bw_lownoise_mhz", "bw_lowpower_mhz", "lock_us",
            "power_lownoise_mw", "power_lowpower_mw", "adjust_dev_pct"} <= set(rows)


# ------------------------------------------------------------------------------------------------
# The noise self-adjustment's count-to-jitter map (loop.window_counts, count_map, sigma_at_count)
def test_window_counts_known_patterns():
    # alternating decisions: every window has 256 reversals, so lag 1 and N_CNT(1) = 0; runs of 4
    # (1111 0000 ...): 64 reversals, the mean run 4, so lag 4 and N_CNT(4) = 0 (N_CNT(1) = 192)
    alt = [k % 2 for k in range(7 + 256 * 3 + 100)]
    assert loop.window_counts(alt) == ([0, 0, 0], [1, 1, 1])
    runs = [(k // 4) % 2 for k in range(7 + 256 * 2)]
    assert loop.window_counts(runs) == ([0, 0], [4, 4])
    assert loop.window_counts(runs, lag=1) == ([192, 192], [1, 1])
    # a fixed lag of 2 on runs of 4: half the decisions equal the one 2 earlier
    assert loop.window_counts(runs, lag=2)[0] == [128, 128]


def test_noise_adjust_held_open_never_steps():
    # the counts of the alternating pattern (0) lie far below set - hys: the closed rule steps to
    # lp 1 at the 6th window (the reset value of noise_confirm), the rule held open keeps lp 0
    assert loop.NoiseAdjust.CONFIRM == 6
    closed, held = loop.NoiseAdjust(144, 8), loop.NoiseAdjust(144, 8, hold=True)
    for k in range(7 + 256 * 6):
        closed.step(k % 2)
        held.step(k % 2)
        if k == 7 + 256 * 5 - 1:
            assert closed.lp == 0 and closed.windows == 5
    assert closed.lp == 1 and held.lp == 0 and held.last == 0 and closed.windows == 6


class ExactWindows:
    """Decisions for NoiseAdjust at lag 1 whose every window holds exactly n equal consecutive
    decisions, as tests/cases/noise_tb.sv's window_with drives rtl/noise_adjust.sv: 7 alternating
    decisions fill the history, then each window's first n decisions repeat the one before and the
    rest reverse it."""

    def __init__(self, adj):
        self.adj, self.prev = adj, 0
        for i in range(7):
            self.prev = i % 2
            adj.step(self.prev)

    def window(self, n_equal):
        for j in range(256):
            self.prev = self.prev if j < n_equal else 1 - self.prev
            self.adj.step(self.prev)
        assert self.adj.last == n_equal
        return self.adj.lp


def test_noise_adjust_steps_on_one_window_with_confirm_1():
    # noise_tb's decision case: set 64, hys 8: 55 steps 0 -> 1, 72 holds, 73 steps back, 56 holds;
    # the window after a step is discarded
    w = ExactWindows(loop.NoiseAdjust(64, 8, lag=1, confirm=1))
    assert [w.window(n) for n in (0, 256, 72, 73, 0, 56, 55)] == [1, 1, 1, 0, 0, 0, 1]


def test_noise_adjust_confirms_over_windows_in_a_row():
    # noise_tb's confirm case, window for window: 3 below then one inside hold; 4 in a row step;
    # the discarded window does not count; in lp 1 one below set - hys (the other threshold)
    # restarts the count
    w = ExactWindows(loop.NoiseAdjust(64, 8, lag=1, confirm=4))
    lps = [w.window(n) for n in (55, 55, 55, 56, 0, 0, 0, 0, 256, 73, 73, 73, 55, 200, 200, 200, 73, 0)]
    assert lps == [0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0]
    # confirm 0 acts as 1, 7 steps at the 7th window; the default is the register's reset value 6
    assert ExactWindows(loop.NoiseAdjust(64, 8, lag=1, confirm=0)).window(55) == 1
    w = ExactWindows(loop.NoiseAdjust(64, 8, lag=1, confirm=7))
    assert [w.window(55) for _ in range(7)] == [0] * 6 + [1]
    assert loop.NoiseAdjust(64, 8).confirm == 6
    with pytest.raises(ValueError, match="confirm"):
        loop.NoiseAdjust(64, 8, confirm=8)


def test_sigma_at_count_known_answer():
    # a synthetic map count = 100 + 20 sigma (ps): count 144 stands for 2.2 ps exactly (between the
    # points at 2 and 3 ps), in whatever order the points come
    pts = [(s, 100 + 20 * s) for s in (1.0, 2.0, 3.0, 5.0)]
    assert loop.sigma_at_count(pts, 144) == pytest.approx(2.2, rel=1e-12)
    assert loop.sigma_at_count(pts[::-1], 144) == pytest.approx(2.2, rel=1e-12)
    # at a map point and at the map's two ends
    assert loop.sigma_at_count(pts, 160) == pytest.approx(3.0, rel=1e-12)
    assert loop.sigma_at_count(pts, 120) == pytest.approx(1.0, rel=1e-12)
    assert loop.sigma_at_count(pts, 200) == pytest.approx(5.0, rel=1e-12)
    # a map whose count rises twice as fast puts the same count at half the distance above 1 ps
    steep = [(s, 80 + 40 * s) for s in (1.0, 2.0, 3.0)]
    assert loop.sigma_at_count(steep, 144) == pytest.approx(1.6, rel=1e-12)


@pytest.mark.parametrize("pts, match", [
    ([(1.0, 130.0), (2.0, 150.0), (3.0, 140.0), (4.0, 170.0)], "does not rise"),    # a dip
    ([(1.0, 150.0), (2.0, 140.0)], "does not rise"),                                 # falling
    ([(1.0, 130.0), (2.0, 150.0), (3.0, 150.0)], "does not rise"),                  # flat
    ([(1.0, 130.0), (1.0, 150.0)], "two points"),
    ([(1.0, 130.0)], "at least 2"),
    ([], "at least 2"),
    ([(1.0, 130.0), (float("nan"), 150.0)], "not finite"),
])
def test_sigma_at_count_rejects_bad_maps(pts, match):
    with pytest.raises(ValueError, match=match):
        loop.sigma_at_count(pts, 140)


@pytest.mark.parametrize("count", [129.9, 170.1, float("nan")])
def test_sigma_at_count_rejects_a_count_outside_the_map(count):
    pts = [(1.0, 130.0), (2.0, 150.0), (3.0, 170.0)]
    with pytest.raises(ValueError):
        loop.sigma_at_count(pts, count)


def test_count_map_counts_the_windows_and_reads_the_detector():
    # the plain loop (no latency, no lag, kp 2 LSB + prop: 1.84 ps a decision at N = 16): without
    # noise, once settled, the error alternates between 0 and -1.84 ps, so the count is 0 and the
    # sigma about the threshold is 1.84 / sqrt(2) ps exactly (half of it would be a factor of 2 in
    # the reading); with 1 ps of wander a cycle the count rises. One point per factor, each over
    # the asked windows.
    model = plain_model(t0_ps=[199.985] * 8, jitter_ref_ps=1.0)
    pts = loop.count_map(model, factors=(0.0, 1.0), windows=8, settle=1100)
    assert [p["windows"] for p in pts] == [8, 8]
    assert pts[0]["count"] == 0.0 and pts[0]["count_sd"] == 0.0
    assert pts[0]["sigma_ps"] == pytest.approx(1.84 / math.sqrt(2), rel=1e-6)
    assert pts[1]["count"] > 40
    assert pts[1]["jitter_ref_ps"] == 1.0 and pts[0]["jitter_ref_ps"] == 0.0


def params_loop_figures(jitter_scale=1.0):
    """Loop figures as the model bench builds them, from the test input's parameter file."""
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    band, _ = pll.preset_from_params(p)
    fig = {"band": band, "pfd_offset_ps": p["pfd_offset_ps"], "pfd_meta_ps": p["pfd_meta_ps"]}
    for lp in (0, 1):
        fig[f"lp{lp}"] = {"t0_ps": p[f"t0_ps_lp{lp}_band{band}"], "tfine_ps": p[f"tfine_ps_lp{lp}_band{band}"],
                          "tprop_ps": p[f"tprop_ps_lp{lp}"], "fll_bw_hz": p[f"fll_bw_hz_lp{lp}"],
                          "jitter_ref_ps": p[f"jitter_ref_ps_lp{lp}"] * jitter_scale}
    return fig


def test_adjust_dev_pct_fails_without_noise():
    # a DCO without wander: every factor gives the same run, the map's points coincide, no figure
    fig = params_loop_figures(0.0)
    fig["pfd_meta_ps"] = 0.0
    with pytest.raises(ValueError, match="two points at jitter|does not rise"):
        pll.adjust_dev_pct(fig)


def test_adjust_dev_pct_rejects_an_unknown_reading():
    with pytest.raises(ValueError, match="neither"):
        pll.adjust_dev_pct(params_loop_figures(), jitter="rms")


def test_adjust_dev_pct_record_is_consistent():
    # the figure is the held jitter against the setpoint's of the held mode, and that setpoint lies
    # between the two map points whose counts bracket NOISE_SET
    fig = params_loop_figures()
    dev = pll.adjust_dev_pct(fig, cycles=2 ** 15)
    rec = fig["self_adjust"]
    assert math.isfinite(dev) and rec["held_lp"] in (0, 1) and rec["cycles"] == 2 ** 15
    assert dev == pytest.approx(100 * (rec["held_ps"] - rec["setpoint_ps"]) / rec["setpoint_ps"], rel=1e-12)
    pts = sorted((q["series_ps"], q["count"]) for q in rec["count_map"][f"lp{rec['held_lp']}"])
    lo = max(q for q in pts if q[1] <= pll.NOISE_SET)
    hi = min(q for q in pts if q[1] >= pll.NOISE_SET)
    assert lo[0] <= rec["setpoint_ps"] <= hi[0]


def boost_models(step_ps):
    """Two modes of the plain loop, tracking within 100 cycles (5 gears of at most 20 cycles), whose
    boost gear 2 has twice the tracking gains; lp 1's period step_ps longer."""
    gains = loop.Gains(kp0=16, kp1=2, ki0=64, ki1=8, gear_flips=4, gear0_cycles=20, dsm_en=0)
    return [plain_model(t0_ps=[199.985 + d] * 8, gains=gains) for d in (0.0, step_ps)]


def test_run_self_adjust_boosts_where_a_run_first_exceeds_run_boost():
    # setpoint 257, hysteresis 0, confirm 1: the first window's count (< 257) steps lp to 1, whose
    # period is 0.5 ps longer: the decisions run one way (the feedback falls behind) for longer
    # than 40 edges.
    # Each boost must come at the edge after a run's 41st (the lock detector reads the decision
    # register, the edge before's decision): the 41 decisions before it equal, the one before
    # them not
    models = boost_models(0.5)
    es, lps, counts, boosts = loop.run_self_adjust(models, 1000, 257, 0, cycles=3000, run_boost=40, confirm=1,
                                                   lp_boost=False)
    assert lps[0] == 0 and lps[-1] == 1 and counts[0][3] == 1
    assert boosts and boosts[0] > counts[0][0]
    ups = (es > 0).astype(int)          # offset 0, no metastability window: up = e > 0
    for k in boosts:
        assert len(set(ups[k - 41:k])) == 1 and ups[k - 42] != ups[k - 1]
    # without run_boost nothing boosts, and the same seed gives the same run up to the first boost
    es0, _, _, none = loop.run_self_adjust(models, 1000, 257, 0, cycles=3000, confirm=1, lp_boost=False)
    assert none == []
    assert np.array_equal(es0[:boosts[0] + 1], es[:boosts[0] + 1])
    assert not np.array_equal(es0, es)


def test_run_self_adjust_boosts_at_the_edge_after_a_mode_step():
    # as rtl/oscsampclk_ctrl.sv's lp_boost: lp's register steps at the edge of the window that
    # decides it (counts[0][0]); the loop filter boosts at the next edge, and only there without
    # run_boost
    models = boost_models(0.5)
    es, lps, counts, boosts = loop.run_self_adjust(models, 1000, 257, 0, cycles=3000, confirm=1)
    k = counts[0][0]
    assert lps[k] == 0 and lps[k + 1] == 1
    assert boosts == [k + 1]
    es_off, _, _, none = loop.run_self_adjust(models, 1000, 257, 0, cycles=3000, confirm=1, lp_boost=False)
    assert none == [] and np.array_equal(es_off[:k + 2], es[:k + 2]) and not np.array_equal(es_off, es)
    # with run_boost too, the mode step's boost is among them
    _, _, _, both = loop.run_self_adjust(models, 1000, 257, 0, cycles=3000, run_boost=40, confirm=1)
    assert both[0] == k + 1


def test_model_bench_without_params_writes_the_generators_inputs_and_fails(tmp_path, monkeypatch):
    # the generator's first run: the DCO decks' figures go to model_figures.json, and the bench fails
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = {"only": "the DCO decks (no committed params file)", "div_delay_ps": 193.0,
               "lp0": {"jitter_ref_ps": 1.07}, "lp1": {"jitter_ref_ps": 1.28}}
    monkeypatch.setattr(pll, "logic_power_w", lambda: (6.4e-4, {"power_w": 6.4e-4}))
    monkeypatch.setattr(pll, "measure_blocks", lambda corner: json.loads(json.dumps(figures)))
    with pytest.raises(pll.BenchError, match="missing"):
        pll.main_model()
    written = json.loads((tmp_path / "model_figures.json").read_text())
    assert written["div_delay_ps"] == 193.0 and written["lp1"]["jitter_ref_ps"] == 1.28


def dco_waves(vdd=0.7, t_step=6e-9, stop=14e-9, dt=0.5e-12):
    """Three DCO copies as the model bench's deck writes them: copy a at 252 ps a period before
    t_step and 250 ps after, copy b (prop on) 0.05 ps longer, copy c (32 codes more) 0.64 ps longer
    (0.02 ps a code); sines about vdd/2, whose crossings the bench reads; each block's supply 1 mA."""
    t = np.arange(0.0, stop, dt)
    waves = {"time": t}
    for copy, extra in (("a", 0.0), ("b", 0.05e-12), ("c", 0.64e-12)):
        period = np.where(t < t_step, 252e-12, 250e-12) + extra
        phase = np.concatenate([[0.0], np.cumsum(2 * np.pi * dt / period[:-1])])
        waves[f"v(p0_{copy})"] = vdd / 2 + 0.3 * np.sin(phase - np.pi / 2)
    fb_phase = 2 * np.pi * t / 4e-9
    waves["v(fb_a)"] = vdd / 2 + 0.3 * np.sin(fb_phase - np.pi / 2)
    for block in ("bias", "det", "csw", "ring", "div", "buf", "pfd"):
        waves[f"i(vdd_{block})"] = np.full_like(t, -1e-3)
    waves["v(vctrl_a)"], waves["v(vs_a)"], waves["v(xdet_a.sp)"] = (np.full_like(t, v) for v in (0.37, 0.135, 0.55))
    return waves


def test_analyse_dco_reads_from_its_window_start():
    waves = dco_waves()
    # read from 9 ns (the loop bench's DCO-alone window): the settled 250 ps, the steps exact
    late = pll.analyse_dco(waves, 0, 2, 512, 0.7, t_meas=9e-9)
    assert late["period_ps"] == pytest.approx(250.0, abs=2e-3)
    assert late["tfine_ps"] == pytest.approx(0.02, abs=2e-4) and late["tprop_ps"] == pytest.approx(0.05, abs=2e-3)
    assert late["t0_ps"] == pytest.approx(250.0 - 512 * 0.02, abs=0.15)
    assert late["currents_a"]["det"] == pytest.approx(1e-3, rel=1e-9) and late["vr_v"] == pytest.approx(0.15, abs=1e-9)
    # the default window (5 ns for lp 0) starts before the step at 6 ns: a longer period than 250
    early = pll.analyse_dco(waves, 0, 2, 512, 0.7)
    assert early["period_ps"] > 250.2
    # a window that starts so late that fewer than 12 edges remain (about 10 from 11.4 ns), or
    # too few for two blocks of periods (2 from 13.5 ns), fails
    with pytest.raises(pll.BenchError, match="fewer than 12 edges after 11.4 ns"):
        pll.analyse_dco(waves, 0, 2, 512, 0.7, t_meas=11.4e-9)
    with pytest.raises(pll.BenchError, match="too few edges after 13.5 ns"):
        pll.analyse_dco(waves, 0, 2, 512, 0.7, t_meas=13.5e-9)


def test_analyse_dco_without_copy_b_reads_no_prop_step():
    # the model bench's deck: copies a and c only (MODEL_COPIES); the fine step still exact
    waves = {k: v for k, v in dco_waves().items() if k != "v(p0_b)"}
    two = pll.analyse_dco(waves, 0, 2, 512, 0.7, t_meas=9e-9)
    assert two["tfine_ps"] == pytest.approx(0.02, abs=2e-4) and two["period_ps"] == pytest.approx(250.0, abs=2e-3)
    assert two["tprop_ps"] is None and two["tprop_resolved"] is None and two["prop_mhz"] is None
    # copy c missing: no fine step, and the reading fails
    with pytest.raises(KeyError):
        pll.analyse_dco({k: v for k, v in waves.items() if k != "v(p0_c)"}, 0, 2, 512, 0.7, t_meas=9e-9)


def test_param_drift_lists_no_edge_reading_without_copy_b():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    fig = drift_figures(p)
    for lp in (0, 1):
        fig[f"lp{lp}"]["tprop_ps"] = None
    largest, table = pll.param_drift_pct(p, fig)
    assert largest == pytest.approx(0.0, abs=1e-9)
    assert not any("(edges)" in r[0] for r in table)
    assert any(r[0] == "tprop lp1 (charge)" and r[4] for r in table)


@pytest.fixture
def deck_env(monkeypatch, tmp_path):
    for key, value in {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(key, value)


def test_dco_deck_copies(deck_env):
    two = pll.dco_deck(1, 2, 600, copies=("c",))
    three = pll.dco_deck(1, 2, 600)
    assert three == pll.dco_deck(1, 2, 600, copies=pll.MODEL_COPIES) and set(pll.MODEL_COPIES) == {"b", "c"}
    for text, want in ((two, "ac"), (three, "abc")):
        rings = re.findall(r"(?m)^Xring_(\w) ", text)
        assert "".join(sorted(rings)) == want
        assert len(re.findall(r"(?m)^\.ic v\(vctrl_", text)) == len(want)
        # each copy's bank latches start at its own code: c is fine + DF_LSB, b has prop 1
        assert "".join(re.findall(r"(?m)^\.ic v\(xcsw_(\w)\.qfine0\)", text)) == want
        assert re.search(r"(?m)^\.save .*v\(p0_c\)", text)
        assert bool(re.search(r"v\(p0_b\)", text)) == ("b" in want)
    # copy c's fine code is DF_LSB above copy a's: 600 = 0b1001011000, 632 = 0b1001111000 (bit 5)
    assert re.search(r"(?m)^Vfine5_c_drv fine5_c_drv 0 \{vdd\}", two)
    assert re.search(r"(?m)^Vfine5_a_drv fine5_a_drv 0 \{0\}", two)
    for bad in (("b",), (), ("c", "d")):
        with pytest.raises(pll.BenchError, match="copies"):
            pll.dco_deck(1, 2, 600, copies=bad)
    c_ic = re.search(r"(?m)^\.ic v\(xcsw_c\.qfine0\).*$", three)[0] + " "
    c_code = 600 + pll.DF_LSB
    for i in range(10):
        assert f"v(xcsw_c.qfine{i})={'{vdd}' if (c_code >> i) & 1 else '0'} " in c_ic
    assert "v(xcsw_b.qprop)={vdd}" in three and "v(xcsw_a.qprop)=0" in three



@pytest.mark.parametrize("f_hz", [4.0e9, 3.9615e9, 4.79e9])
def test_isf_kicks_tile_the_cycle_at_the_modes_frequency(deck_env, f_hz):
    text, times, stop = pll.isf_deck(0.367, f_hz)
    assert len(times) == pll.KICKS == 12
    # each kick KICK_EVERY_CYCLES periods and 1/KICKS of a period after the one before: the phases
    # (cycles after the first kick) are j / KICKS exactly, at any frequency
    phases = ((np.array(times) - times[0]) * f_hz) % 1.0
    assert np.allclose(np.sort(phases), np.arange(pll.KICKS) / pll.KICKS, atol=1e-6)
    gaps = np.diff(times) * f_hz
    assert np.allclose(gaps, pll.KICK_EVERY_CYCLES + 1 / pll.KICKS, atol=1e-6)
    assert stop == pytest.approx(pll.KICK_START_S + pll.KICKS * 3 / f_hz + 1.5 / f_hz, rel=1e-12, abs=0)
    # every kick is in the deck's current source, 4 aC each (a triangle of 2 ps)
    pwl = np.array(re.search(r"pwl\(([^)]*)\)", text).group(1).split(), float).reshape(-1, 2)
    assert np.allclose(pwl[2::3, 0] - pwl[1::3, 0], pll.KICK_WIDTH_S / 2, rtol=1e-3, atol=0)
    charge = np.trapezoid(pwl[:, 1], pwl[:, 0]) if hasattr(np, "trapezoid") else np.trapz(pwl[:, 1], pwl[:, 0])
    assert charge == pytest.approx(pll.KICKS * pll.KICK_Q_C, rel=1e-4, abs=0)


@pytest.mark.parametrize("f_hz", [0.0, -4e9, float("nan")])
def test_isf_deck_refuses_a_frequency_that_is_not_positive(deck_env, f_hz):
    with pytest.raises(pll.BenchError, match="positive frequency"):
        pll.isf_deck(0.367, f_hz)


def test_run_together_returns_in_order():
    import threading
    seen = []
    lock = threading.Lock()
    b_done, c_done = threading.Event(), threading.Event()

    def task(name, wait_for=None, done=None):
        def go():
            if wait_for is not None:
                assert wait_for.wait(5), f"{name} was not let go"
            with lock:
                seen.append(name)
            if done is not None:
                done.set()
            return name
        return go
    # the first task ends last (it waits for c, c for b): the results keep the tasks' order, not
    # the order they end in, and the three ran at once (else a would wait for ever)
    tasks = [task("a", wait_for=c_done), task("b", done=b_done), task("c", wait_for=b_done, done=c_done)]
    assert pll.run_together(tasks) == ["a", "b", "c"]
    assert seen == ["b", "c", "a"]


@pytest.mark.parametrize("order", ["fails first", "fails last"])
def test_run_together_stops_the_others_on_a_failure(monkeypatch, order):
    import threading
    release = threading.Event()
    stopped = []

    def fake_stop():
        stopped.append(True)
        release.set()          # the others' runs end as stop_started ends them
    monkeypatch.setattr(pll, "stop_started", fake_stop)

    def slow():
        assert release.wait(5), "not stopped"
        raise pll.BenchError("ngspice failed on slow.sp (exit -15)")

    def bad():
        raise pll.BenchError("ngspice failed on bad.sp")
    tasks = [bad, slow] if order == "fails first" else [slow, bad]
    with pytest.raises(pll.BenchError, match="bad.sp"):
        pll.run_together(tasks)
    assert stopped == [True]


def test_start_deck_starts_nothing_once_stopping(deck_env, monkeypatch):
    started = []
    monkeypatch.setattr(pll.spice_run, "start_ngspice", lambda *a, **k: started.append(a))
    monkeypatch.setattr(pll, "STOPPING", __import__("threading").Event())
    pll.STOPPING.set()
    with pytest.raises(pll.BenchError, match="stopping"):
        pll.start_deck("x", "* deck\n.end\n")
    assert started == []


def test_param_drift_limit_is_the_locked_rows():
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/oscsampclk.limits.toml").read_text())
    row = [r for r in limits["spec"] if r["name"] == "model_params"]
    assert len(row) == 1 and row[0]["figure"] == "model.param_drift_pct"
    assert pll.PARAM_DRIFT_MAX_PCT == row[0]["max"] == 10.0


def dco0_figures(p):
    """The low-noise DCO run's figures that agree with the params exactly."""
    band, fine = pll.preset_from_params(p)
    fig = drift_figures(p)
    return band, fine, fig["lp0"] | {"div_delay_ps": p["div_delay_ps"]}


def test_fll_skip_reason_known_answers():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    band, fine, d0 = dco0_figures(p)
    assert pll.fll_skip_reason(p, band, fine, d0) is None
    # the period 16 % short of the params' (the circuit-model fault read 215 ps for 250): skipped
    period = d0["period_ps"]
    assert "period lp0" in pll.fll_skip_reason(p, band, fine, d0 | {"period_ps": period / 1.16})
    # 9.9 % is within the row's 10 %: the step runs
    assert pll.fll_skip_reason(p, band, fine, d0 | {"period_ps": period / 1.099}) is None
    # the wander 3 times the params' (above the limit, as a swapped ratio would also be)
    reason = pll.fll_skip_reason(p, band, fine, d0 | {"jitter_ref_ps": 3 * p["jitter_ref_ps_lp0"]})
    assert "jitter_ref lp0" in reason and "66.7 %" in reason
    # two rows over the limit, unequal, in both orders: the reason names the larger
    for big, small in (("div_delay_ps", "period_ps"), ("period_ps", "div_delay_ps")):
        fig = dict(d0)
        fig[big] = d0[big] / 1.5
        fig[small] = d0[small] / 1.2
        assert pll.fll_skip_reason(p, band, fine, fig).split(" reads ")[0].endswith(
            "period lp0" if big == "period_ps" else "div_delay")


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -250.0])
def test_fll_skip_reason_decides_nothing_on_a_garbled_figure(value):
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    band, fine, d0 = dco0_figures(p)
    # the jitter row far over the limit, but the period garbled: no skip (param_drift judges it)
    fig = d0 | {"period_ps": value, "jitter_ref_ps": 3 * p["jitter_ref_ps_lp0"]}
    assert pll.fll_skip_reason(p, band, fine, fig) is None


def test_fll_figure_runs_the_step_only_where_it_can_matter(monkeypatch):
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    band, fine, d0 = dco0_figures(p)
    calls = []
    monkeypatch.setattr(pll, "fll_bandwidth_own", lambda: calls.append(1) or {"lp0": {"bw_hz": 2e8}})
    assert pll.fll_figure(p, band, fine, d0) == {"lp0": {"bw_hz": 2e8}} and calls == [1]
    skipped = pll.fll_figure(p, band, fine, d0 | {"period_ps": d0["period_ps"] / 1.16})
    assert "not run" in skipped["skipped"] and calls == [1]

    def unsettled():
        raise pll.FllFigureError("not settled when stepped")
    monkeypatch.setattr(pll, "fll_bandwidth_own", unsettled)
    assert pll.fll_figure(p, band, fine, d0) == {"error": "not settled when stepped"}

    def failed():
        raise pll.BenchError("ngspice failed on fll_4000mhz.sp")
    monkeypatch.setattr(pll, "fll_bandwidth_own", failed)
    with pytest.raises(pll.BenchError, match="ngspice failed"):
        pll.fll_figure(p, band, fine, d0)


def test_param_drift_without_the_fll_step_reads_the_other_rows():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    fig = drift_figures(p)
    fig["fll_own"] = {"skipped": "the low-noise DCO run's period lp0 reads ..."}
    fig["lp0"]["period_ps"] /= 1.16                       # committed 16 % above the measured
    largest, table = pll.param_drift_pct(p, fig)
    assert largest == pytest.approx(16.0, rel=1e-9)
    assert not any(r[0].startswith("fll_bw") for r in table)
    # skipped, yet every other row within the limit: the comparison can't be made
    fig["lp0"]["period_ps"] *= 1.16
    with pytest.raises(pll.BenchError, match="not run"):
        pll.param_drift_pct(p, fig)
