"""Short tests of the loop bench's own plumbing.

The co-simulation wrapper takes every setting from the loop bench: run alone in Icarus (no clock,
so it only reads its plusargs), it starts with the bench's full set and stops on any one missing.
Needs build/cosim/oscsampclk_cosim.vvp (make cosim). The rerun of a deck that stops on a too
small time step is tested with the ngspice run replaced by a stand-in."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

VVP = ROOT / "build/cosim/oscsampclk_cosim.vvp"


def bench_args():
    """The plusargs the loop bench writes: its LOGIC settings and the measured codes."""
    return loop.LOGIC | {"band": 2, "fine": 100, "rband": loop.RBAND, "lp": 0}


def start(args):
    if not VVP.exists():
        pytest.fail(f"{VVP} is missing: make cosim builds it")
    return subprocess.run(["vvp", "-n", str(VVP), *[f"+{k}={v}" for k, v in args.items()]],
                          capture_output=True, text=True)


def test_full_set_starts():
    done = start(bench_args())
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("missing", sorted(bench_args()))
def test_missing_plusarg_stops(missing):
    args = bench_args()
    del args[missing]
    done = start(args)
    assert done.returncode != 0
    assert f"+{missing}=" in done.stdout + done.stderr


def test_rerun_on_too_small_step_takes_two_thirds_of_the_step(monkeypatch):
    """A run that stops on "timestep too small" runs once more with 2/3 of its largest step;
    a second stop fails the bench."""
    decks = []

    def once(deck, name, stop_s):
        decks.append(deck)
        if len(decks) == 1:
            raise loop.StepTooSmall("stopped")
        return {"time": [stop_s]}

    monkeypatch.setattr(loop, "_run_once", once)
    deck = "* t\n.tran 1p 4e-07 0 3e-12 uic\n.end\n"
    assert loop.run_ngspice(deck, "x", 4e-7) == {"time": [4e-7]}
    assert ".tran 1p 4e-07 0 2e-12 uic" in decks[1]
    assert decks[1].replace(".tran 1p 4e-07 0 2e-12 uic", "") == deck.replace(".tran 1p 4e-07 0 3e-12 uic", "")

    def always(deck, name, stop_s):
        raise loop.StepTooSmall("stopped again")

    monkeypatch.setattr(loop, "_run_once", always)
    with pytest.raises(loop.StepTooSmall):
        loop.run_ngspice(deck, "x", 4e-7)


def test_rerun_needs_a_tran_line(monkeypatch):
    def once(deck, name, stop_s):
        raise loop.StepTooSmall("stopped")

    monkeypatch.setattr(loop, "_run_once", once)
    with pytest.raises(loop.BenchError):
        loop.run_ngspice("* t\n.tran 1p 4e-07\n.end\n", "x", 4e-7)


def test_loop_deck_loads_sgn_with_a_logic_input(monkeypatch, tmp_path):
    """sgn goes into the bridge (which loads nothing) and into the gates of a kit-sized input stage
    on a supply of its own."""
    if not VVP.exists():
        pytest.fail(f"{VVP} is missing: make cosim builds it")
    for key, value in {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_VDD": "0.7",
                       "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(key, value)
    deck = loop.loop_deck(2, 100, [], 1e-9, 2, 1e-8, "t").split("\n")
    gates = [line.split() for line in deck if line[:1] in "Nn" and len(line.split()) > 5 and line.split()[2] == "sgn"]
    assert sorted(g[5] for g in gates) == ["nmos_rvt", "pmos_rvt"]
    assert all("l=20n" in g and "nfin=3" in g for g in gates)
    assert {g[3] for g in gates} == {"vdd_lgc", "0"} and "Vdd_lgc vdd_lgc 0 {vdd}" in deck
    assert any(line.startswith("Aclk [ref rst_src sgn]") for line in deck)
