"""Tests of the loop model (model/loop.py), the parameter files' reader and generator
(model/make_params.py), and the model bench's measurements (benches/pll.py)."""

import json
import math
import shutil
import subprocess
import sys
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


@pytest.fixture(scope="module", params=[5, 1], ids=["gears5", "gears1"])
def dlf_vvp(tmp_path_factory, request):
    """rtl/dlf.sv with the driver, compiled by Icarus with GEARS = 5 (the RTL's) and 1 (the earlier
    filter's single acquisition gear): a missing tool or RTL fails, never skips."""
    out = tmp_path_factory.mktemp("dlf") / "dlf.vvp"
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog/vvp are not on PATH: the bit-true check cannot run")
    dlf = ROOT / "rtl/dlf.sv"
    if not dlf.exists():
        pytest.fail("rtl/dlf.sv is missing")
    done = subprocess.run(["iverilog", "-g2012", f"-Pdlf_driver.GEARS={request.param}", "-o", str(out), str(dlf),
                           str(CASES / "dlf_driver.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"rtl/dlf.sv does not compile with the driver: {done.stdout + done.stderr}")
    return out, request.param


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
                     cfg["preset"], gears=dlf_vvp[1], boost_gear=cfg["bgear"])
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
    d = loop.Dlf(4, 1, 128, 0, 100, 100, 0, 512, gears=1)
    assert d.step(1) == (511 - 4, 0, 511, 0)       # integ 511 (511.5 truncated), fine 507, prop 0
    assert d.step(1) == (511 - 4, 0, 511, 0)
    assert d.step(0) == (511 + 4, 1, 511, 0)       # acc 511.5: integ 511, fine 515, prop 1
    with pytest.raises(ValueError):
        loop.Dlf(64, 0, 0, 0, 1, 1, 0, 0)          # kp does not fit in 6 bits
    # five gears halve kp0 and ki0 gear by gear, never below kp1 and ki1: 40, 20, 10, 5, then 3
    d = loop.Dlf(40, 3, 0, 0, 255, 2, 0, 512, gears=5)
    steps = [d.step(0)[0] - 512 for _ in range(12)]
    assert steps == [40, 40, 20, 20, 10, 10, 5, 5, 3, 3, 3, 3]


def test_dlf_boost_known_steps():
    # rtl/regs.sv's reset gains and boost gear 2, dsm off (fine = integ -+ kp): 5 + 4 * 4
    # alternating edges reach tracking; the boost edge is gear 2's first: ki 255, kp 12, counts 1, 0
    d = loop.Dlf(48, 0, 1023, 4, 4, 500, 0, 512, boost_gear=2)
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
        d = loop.Dlf(48, 0, 1023, 4, 4, g0, 0, 512, boost_gear=bg)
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
    assert loop.series_jitter(e) == pytest.approx(2e-12 * math.sqrt(99.9 / 125), rel=0.03)


def test_bandwidth_from_series_noise_dominated():
    # sigma 3 ps, limit cycle negligible: G = 2, K = 2 / (sqrt(2 pi) 3 ps)
    model = plain_model(gains=loop.Gains(0, 0, 0, 0, 1, 1), tprop_ps=0.04)
    rng = np.random.default_rng(2)
    e = rng.normal(0, 3.0, 100000)
    bw, sigma, g = loop.bandwidth_from_series(model, e)
    assert sigma == pytest.approx(3e-12, rel=0.01)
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
    assert se == pytest.approx(0.05e-12 / math.sqrt(np.sum((np.arange(30) - 14.5) ** 2)), rel=0.3)
    assert s == pytest.approx(0.05e-12, abs=3 * se)
    assert pll.fit_slope(-d)[0] == pytest.approx(-s, rel=1e-9)
    with pytest.raises(pll.BenchError):
        pll.fit_slope([1.0, 2.0])


def test_preset_from_params_picks_the_inner_band():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    band, fine = pll.preset_from_params(p)
    code = (250.0 - p[f"t0_ps_lp0_band{band}"]) / p[f"tfine_ps_lp0_band{band}"]
    assert fine == round(code) and 0 <= fine <= loop.FINE_MAX


def test_param_drift_reports_the_largest():
    p = loop.read_params(CASES / "make_params/expected_tt.txt")
    band, fine = pll.preset_from_params(p)
    fig = {"band": band, "fine": fine, "div_delay_ps": p["div_delay_ps"]}
    for lp in (0, 1):
        fig[f"lp{lp}"] = {"period_ps": p[f"t0_ps_lp{lp}_band{band}"] + fine * p[f"tfine_ps_lp{lp}_band{band}"],
                          "tfine_ps": p[f"tfine_ps_lp{lp}_band{band}"], "tprop_ps": p[f"tprop_ps_lp{lp}"],
                          "fll_bw_hz": p[f"fll_bw_hz_lp{lp}"], "jitter_ref_ps": p[f"jitter_ref_ps_lp{lp}"]}
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(0.0, abs=1e-9)
    fig["lp1"]["jitter_ref_ps"] = p["jitter_ref_ps_lp1"] / 1.25   # committed 25 % above the measured
    fig["lp0"]["tfine_ps"] = p[f"tfine_ps_lp0_band{band}"] * 1.1  # committed 9.1 % below
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(25.0, rel=1e-9)
    fig["lp1"]["jitter_ref_ps"] = p["jitter_ref_ps_lp1"]
    assert pll.param_drift_pct(p, fig)[0] == pytest.approx(100 * 0.1 / 1.1, rel=1e-9)
    # the prop step is listed, not compared
    fig["lp0"]["tprop_ps"] = p["tprop_ps_lp0"] * 3
    largest, table = pll.param_drift_pct(p, fig)
    assert largest == pytest.approx(100 * 0.1 / 1.1, rel=1e-9)
    assert any(r[0] == "tprop lp0" and not r[4] and r[3] > 60 for r in table)
