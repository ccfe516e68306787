"""The ring's kick and noise decks (benches/pll_ring_isf.sp, pll_ring_noise.sp, filled by
benches/pll.py): tspc_div2's q and qb carry the product's loads, and a deck that holds vctrl says
so and prints the held level."""

import re
import sys
from pathlib import Path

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
        phases = {f"{n}_{copy}" for n in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")}
        drains = {line.split()[1] for line in lines if line[0] in "Nn"}
        assert not drains & phases, sorted(drains & phases)


def test_held_decks_print_the_held_level(signoff_env):
    text, _, _ = pll.isf_deck(0.371, 4e9)
    assert "echo held_vctrl = 0.37100" in text and "Vctrl vctrl 0 0.37100" in text
    assert re.search(r"(?m)^\.meas tran held_ring_t trig v\(p0_r\)", text)
    # the control section computes nothing from the measure (a .meas result is no vector there)
    assert "held_ring_f" not in text
    assert "A held bias point" in text
    snap = {node: 0.35 for node in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")}
    noise = pll.noise_deck(0.371, [snap])
    assert "echo held_vctrl = 0.37100" in noise and "A held bias point" in noise
