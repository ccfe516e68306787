"""The ring's kick and noise decks (benches/pll_ring_isf.sp, pll_ring_noise.sp, filled by
benches/pll.py): tspc_div2's q and qb carry the product's loads, and a deck that holds vctrl says
so and prints the held level."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pll  # noqa: E402


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    for key, value in {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(key, value)


def body(text):
    return [line for line in re.sub(r"\n\+", " ", text).split("\n") if line and not line.startswith("*")]


def test_isf_deck_loads_q_and_qb_as_the_product(signoff_env):
    text, _, _ = pll.isf_deck(0.371, 4e9)
    lines = body(text)
    divider = body((ROOT / "cells/divider.sp").read_text())
    chain = [line.split() for line in divider if line.lower().startswith("xc")]
    for copy in "rk":
        deck = {line.split()[0].lower(): line.split()[1:] for line in lines if line[0] in "Xx"}
        # the divider's three cells after tspc_div2, connected as cells/divider.sp connects them
        for words in chain:
            name = f"{words[0].lower()}_{copy}"
            nets = {"vss": "0", "q": f"q_{copy}", "n0": "0", "n1": "0", "n2": "0", "n3": "0", "vdd": "vdd"}
            want = [nets.get(w, w if w in ("div23_cell",) else f"{w}_{copy}") for w in words[1:]]
            assert deck[name] == want, f"{name}: {deck[name]} against {want}"
        # csw_bank's clock gates on q (through the transmission gate) and qb (the lp divider)
        assert any(re.match(rf"Ntgn_{copy} ck_{copy} vdd q_{copy} 0 nmos_lvt", line) for line in lines)
        assert any(re.match(rf"Nlp[pn]_{copy} q4x_{copy} qb_{copy} ", line) for line in lines)
        assert any(re.match(rf"Nfbp_{copy} xb_{copy} fb_{copy} vdd vdd pmos_rvt", line) for line in lines)
        # no load device drains into one of the ring's phases (a stand-in output named p1 or p2
        # once shorted them and stopped the ring)
        phases = {f"{n}_{copy}" for n in pll.RING_NODES}
        drains = {line.split()[1] for line in lines if line[0] in "Nn"}
        assert not drains & phases, sorted(drains & phases)


def test_held_decks_print_the_held_level(signoff_env):
    text, _, _ = pll.isf_deck(0.371, 4e9)
    assert "echo held_vctrl = 0.37100" in text and "Vctrl vctrl 0 0.37100" in text
    assert re.search(r"(?m)^\.meas tran held_ring_t trig v\(p0_r\)", text)
    # the control section computes nothing from the measure (a .meas result is no vector there)
    assert "held_ring_f" not in text
    assert "A held bias point" in text
    snap = {node: 0.35 for node in pll.RING_NODES}
    noise = pll.noise_deck(0.371, [snap])
    assert "echo held_vctrl = 0.37100" in noise and "A held bias point" in noise


def ring_waves(f_hz, kick_times, h_of_theta, q_c, vdd=0.7, dt=0.5e-12, stop=None):
    """Two rings as the kick deck writes them: every node a sine about vdd/2 whose rising crossing
    comes at its delay after p1's (p1 at phase 0); the kicked ring's edges later, from one period
    after each kick on, by h(theta) q, theta the kick's phase after p1's last rising edge."""
    stop = stop or kick_times[-1] + 4 / f_hz
    t = np.arange(0.0, stop, dt)
    # ten phases, n_i half a period after p_i (cells/ring5.sp)
    delays = {"p1": 0.0, "p2": 0.6, "p3": 0.2, "p4": 0.8, "p0": 0.4,
              "n1": 0.5, "n2": 0.1, "n3": 0.7, "n4": 0.3, "n0": 0.9}
    shift = np.zeros_like(t)
    for tk in kick_times:
        theta = (tk + pll.KICK_WIDTH_S / 2) * f_hz % 1.0
        shift[t >= tk + 1 / f_hz] += h_of_theta(theta) * q_c
    waves = {"time": t}
    for node, d in delays.items():
        waves[f"v({node}_r)"] = vdd / 2 + 0.3 * np.sin(2 * np.pi * (f_hz * t - d))
    waves["v(p0_k)"] = vdd / 2 + 0.3 * np.sin(2 * np.pi * (f_hz * (t - shift) - delays["p0"]))
    return waves


@pytest.mark.parametrize("f_hz", [4.0e9, 3.9615e9])
def test_analyse_isf_known_answer(signoff_env, f_hz):
    _, kicks, stop = pll.isf_deck(0.367, f_hz)
    h = lambda theta: 20e3 * math.sin(2 * math.pi * theta) + 3e3   # noqa: E731  (s/C)
    waves = ring_waves(f_hz, kicks, h, pll.KICK_Q_C, stop=stop)
    isf = pll.analyse_isf(waves, kicks, 0.7)
    assert isf["f0_hz"] == pytest.approx(f_hz, rel=1e-5)
    theta = np.array(isf["isf_theta"])
    want = ((np.array(kicks) + pll.KICK_WIDTH_S / 2) * f_hz) % 1.0
    assert np.allclose(theta, want, atol=2e-4)
    # the phases tile the cycle (the kicks' schedule), and each kick's reading is h(theta): a
    # factor of 2 or a swapped sign fails by far
    assert np.allclose(np.sort(theta) - np.sort(theta)[0], np.arange(pll.KICKS) / pll.KICKS, atol=1e-3)
    assert np.allclose(isf["isf_s_per_c"], [h(x) for x in theta], rtol=0, atol=150.0)
    assert isf["delays"]["p0"] == pytest.approx(0.4, abs=1e-3) and isf["delays"]["n0"] == pytest.approx(0.9, abs=1e-3)
    assert set(isf["delays"]) == set(pll.RING_NODES) and isf["delays"]["p4"] == pytest.approx(0.8, abs=1e-3)


def test_analyse_isf_refuses_a_drifting_or_short_run(signoff_env):
    f_hz = 4.0e9
    _, kicks, stop = pll.isf_deck(0.367, f_hz)
    # a kicked ring that drifts from the reference by more than 0.2 period
    waves = ring_waves(f_hz, kicks, lambda theta: 3e6, pll.KICK_Q_C, stop=stop)
    with pytest.raises(pll.BenchError, match="drifted"):
        pll.analyse_isf(waves, kicks, 0.7)
    # a run that stops before the last kick's reading
    short = ring_waves(f_hz, kicks, lambda theta: 1e4, pll.KICK_Q_C, stop=kicks[-1] + 1.5 / f_hz)
    with pytest.raises(pll.BenchError, match="2.3 periods after"):
        pll.analyse_isf(short, kicks, 0.7)


@pytest.mark.parametrize("f_hz", [4.0e9, 3.9615e9])
def test_isf_in_two_decks_reads_the_one_deck_answer(signoff_env, f_hz):
    # the low-power mode's two decks of six kicks: each kick j at the phase it has in the deck of
    # twelve, the merged ISF in kick order, h(theta) at each, and every phase of the cycle once
    h = lambda theta: 20e3 * math.sin(2 * math.pi * theta) + 3e3   # noqa: E731  (s/C)
    _, all_kicks, all_stop = pll.isf_deck(0.367, f_hz)
    one = pll.analyse_isf(ring_waves(f_hz, all_kicks, h, pll.KICK_Q_C, stop=all_stop), all_kicks, 0.7)
    parts = []
    for kicks in pll.ISF_LP1_PARTS:
        _, times, stop = pll.isf_deck(0.367, f_hz, kicks)
        assert len(times) == pll.KICKS // 2 and stop < all_stop * 0.7
        parts.append(pll.analyse_isf(ring_waves(f_hz, times, h, pll.KICK_Q_C, stop=stop), times, 0.7))
    merged = pll.merge_isf(parts)
    assert np.allclose(merged["isf_theta"], one["isf_theta"], rtol=0, atol=2e-4)
    assert np.allclose(merged["isf_s_per_c"], one["isf_s_per_c"], rtol=0, atol=150.0)
    assert merged["snapshots"] == parts[0]["snapshots"] and merged["f0_hz"] == parts[0]["f0_hz"]
    # the second deck holds the one deck's last six phases, not its first six
    assert np.allclose(parts[1]["isf_theta"], one["isf_theta"][6:], rtol=0, atol=2e-4)
    assert not np.allclose(parts[1]["isf_theta"], one["isf_theta"][:6], rtol=0, atol=2e-2)


def test_isf_deck_refuses_bad_kicks(signoff_env):
    for kicks in ([], [12], [-1], [3, 3]):
        with pytest.raises(pll.BenchError, match="kicks"):
            pll.isf_deck(0.367, 4e9, kicks)
    with pytest.raises(pll.BenchError, match="no ISF deck"):
        pll.merge_isf([])
