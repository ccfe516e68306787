"""Short tests of the loop bench's own plumbing.

The co-simulation wrapper takes every setting from the loop bench: run alone in Icarus (no clock,
so it only reads its plusargs), it starts with the bench's full set and stops on any one missing.
Needs build/cosim/oscsampclk_cosim.vvp (make cosim). The rerun of a deck that stops on a too
small time step is tested with the ngspice run replaced by a stand-in."""

import subprocess
import sys
from pathlib import Path

import numpy as np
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
    deck = loop.loop_deck(2, 100, [], 4, 0.0, 2, 1e-8, "t").split("\n")
    gates = [line.split() for line in deck if line[:1] in "Nn" and len(line.split()) > 5 and line.split()[2] == "sgn"]
    assert sorted(g[5] for g in gates) == ["nmos_rvt", "pmos_rvt"]
    assert all("l=20n" in g and "nfin=3" in g for g in gates)
    assert {g[3] for g in gates} == {"vdd_lgc", "0"} and "Vdd_lgc vdd_lgc 0 {vdd}" in deck
    assert any(line.startswith("Aclk [ref rst_src sgn fb] [dclk drst dsgn dfb]") for line in deck)
    assert any(line.startswith("Alogic [dclk drst dsgn dfb] [") for line in deck)
    fb_gates = [line.split() for line in deck if line[:1] in "Nn" and len(line.split()) > 5 and line.split()[2] == "fb"]
    assert sorted(g[5] for g in fb_gates) == ["nmos_rvt", "pmos_rvt"]
    assert all("l=20n" in g and "nfin=3" in g for g in fb_gates) and {g[3] for g in fb_gates} == {"vdd_lgc", "0"}


def clock_waves(f_hz, stop_s=24e-9, vdd=0.7, stray=()):
    """A preset-phase run's waves: the ADC clock a square wave of f_hz (0 Hz: held low), with
    stray single edges at the given times."""
    import numpy as np
    t = np.arange(0, stop_s, 1e-12)
    clk = np.zeros_like(t) if f_hz == 0 else vdd * ((t * f_hz) % 1.0 < 0.5)
    for at in stray:
        clk = np.where((t >= at) & (t < at + 20e-12), vdd, clk)
    return {"time": t, "v(clk_adc)": clk}


def test_check_running_known_answers_and_a_stopped_ring():
    assert loop.check_running(clock_waves(4.0e9), 0.7, 10e-9, "x") == pytest.approx(4.0e9, rel=1e-3, abs=0)
    assert loop.check_running(clock_waves(4.15e9), 0.7, 10e-9, "x") == pytest.approx(4.15e9, rel=1e-3, abs=0)
    for f in (3.7e9, 4.3e9, 2.0e9, 8.0e9):                    # 7.5 % off either way, half, twice
        with pytest.raises(loop.BenchError, match="not within 5 % of 4.0 GHz"):
            loop.check_running(clock_waves(f), 0.7, 10e-9, "the preset-phase run")
    with pytest.raises(loop.BenchError, match="0 ADC clock edges after 10.0 ns: the ring does not run"):
        loop.check_running(clock_waves(0), 0.7, 10e-9, "x")
    # a latched ring with a few stray edges (as its divider's start-up leaves them) is no clock
    with pytest.raises(loop.BenchError, match="not within 5 %"):
        loop.check_running(clock_waves(0, stray=(12e-9, 16e-9, 20e-9)), 0.7, 10e-9, "x")
    # edges before since_s do not count
    early = clock_waves(4.0e9, stop_s=9e-9)
    with pytest.raises(loop.BenchError, match="0 ADC clock edges"):
        loop.check_running(early, 0.7, 10e-9, "x")


def test_check_running_refuses_a_garbled_wave():
    waves = clock_waves(4.0e9)
    waves["v(clk_adc)"][5000] = float("nan")
    with pytest.raises(loop.phase.MeasureError):
        loop.check_running(waves, 0.7, 10e-9, "x")
    with pytest.raises(KeyError):
        loop.check_running({"time": waves["time"]}, 0.7, 10e-9, "x")


def alternating_edges(p_even, p_odd, start=0.3e-9, count=97):
    """Edge times whose periods alternate p_even, p_odd (the switched capacitor's ripple, which
    repeats every two periods of the output)."""
    import numpy as np
    periods = np.resize([p_even, p_odd], count - 1)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_preset_period_known_answers():
    # 249 / 251 ps alternating: the mean of the pair, 250 ps, over an even number of periods
    edges = alternating_edges(249e-12, 251e-12)
    assert loop.preset_period(edges, 12e-9, edges[-1]) == pytest.approx(250e-12, rel=1e-9, abs=0)
    # an odd count in the window drops the last edge: still the pair's mean, not biased to 249
    assert loop.preset_period(edges, 12e-9, edges[-2]) == pytest.approx(250e-12, rel=1e-9, abs=0)
    # a slower clock reads longer (a factor of 2 in the period is caught, not halved)
    slow = alternating_edges(499e-12, 501e-12, count=49)
    assert loop.preset_period(slow, 12e-9, slow[-1]) == pytest.approx(500e-12, rel=1e-9, abs=0)
    # the window counts: a clock that runs at 252 ps before 12 ns and 250 ps after reads 250
    import numpy as np
    early = np.arange(0.3e-9, 12e-9, 252e-12)
    late = early[-1] + np.arange(1, 50) * 250e-12
    both = np.concatenate([early, late])
    assert loop.preset_period(both, late[0], both[-1]) == pytest.approx(250e-12, rel=1e-9, abs=0)


def test_preset_period_refuses_missing_and_garbled_edges():
    import numpy as np
    edges = alternating_edges(249e-12, 251e-12)
    with pytest.raises(loop.phase.MeasureError, match="missing or extra edge"):
        loop.preset_period(np.delete(edges, 70), 12e-9, edges[-1])
    with pytest.raises(loop.phase.MeasureError, match="do not reach"):
        loop.preset_period(edges[edges < 18e-9], 12e-9, 24e-9)
    spoilt = edges.copy()
    spoilt[60] = np.nan
    with pytest.raises(loop.phase.MeasureError, match="not finite"):
        loop.preset_period(spoilt, 12e-9, edges[-1])
    with pytest.raises(loop.phase.MeasureError):
        loop.preset_period(edges[:2], 12e-9, edges[-1])


def test_preset_phase_run_holds_the_placing_feedback_edge():
    """The preset-phase run must reach the first feedback edge after the earliest time the
    reference's placement allows (loop bench: the step before the first acting edge; ripple bench:
    a few ps before it, plus the reference's lag), with the clock up to RUNNING_TOL slow."""
    import ripple
    act = loop.first_act_edge(loop.LOGIC["hold"])
    earliest = max(loop.FB_SETTLED_S, loop.REF_START_S + act * loop.T_REF_S - loop.STEP_PS * 1e-12,
                   loop.REF_START_S + act * loop.T_REF_S + ripple.REF_LAG_MAX_S - ripple.START_LEAD_PS * 1e-12)
    latest_edge = earliest + (1 + loop.RUNNING_TOL) * loop.T_REF_S
    assert latest_edge + 0.5e-9 <= loop.T_PHASE_S
    # and the run is not much longer than that: at most two ns past the latest edge
    assert loop.T_PHASE_S - latest_edge < 2e-9


# ---- the reference's placement: one stretched period, the edges before it unmoved ----

def test_reference_edges_keep_their_times_before_the_stretched_period():
    plain = loop.reference_edges(4, 0.0, 40e-9)
    stretched = loop.reference_edges(4, 1.3e-9, 40e-9)
    assert plain[:4] == stretched[:4]
    assert plain[0] == pytest.approx(loop.REF_START_S, abs=1e-18)
    assert np.allclose(np.diff(plain), loop.T_REF_S, rtol=0, atol=1e-18)
    # edge 4 and every later edge 1.3 ns later; the periods around the stretched one are T_REF_S
    assert stretched[4] - stretched[3] == pytest.approx(loop.T_REF_S + 1.3e-9, abs=1e-18)
    assert np.allclose(np.array(stretched[4:9]) - np.array(plain[4:9]), 1.3e-9, rtol=0, atol=1e-18)
    assert np.allclose(np.diff(stretched[4:]), loop.T_REF_S, rtol=0, atol=1e-18)
    # the last edge starts before the stop time, none after
    assert plain[-1] < 40e-9 <= plain[-1] + loop.T_REF_S


def test_reference_edges_refuse_a_stretch_outside_one_period_or_at_the_first_edge():
    with pytest.raises(loop.BenchError, match="within one period"):
        loop.reference_edges(4, -1e-12, 40e-9)
    with pytest.raises(loop.BenchError, match="within one period"):
        loop.reference_edges(4, loop.T_REF_S * 1.01, 40e-9)
    with pytest.raises(loop.BenchError, match="after the first"):
        loop.reference_edges(0, 0.0, 40e-9)


def test_reference_edges_stop_before_the_acting_edge_for_the_preset_phase_run():
    edges = loop.reference_edges(4, None, 40e-9)
    assert len(edges) == 4 and edges == loop.reference_edges(4, 1e-9, 40e-9)[:4]
    source = loop.reference_source(4, None, 40e-9)
    points = " ".join(line[2:] for line in source.split("\n")[1:-1]).split()
    # (0, 0), 4 points a pulse for 4 pulses, the last one back at 0
    assert len(points) == 2 + 8 * 4 and points[-1] == "0"


def test_reference_source_is_the_same_up_to_the_stretched_period():
    a = loop.reference_source(4, None, 100e-9)
    b = loop.reference_source(4, 2.2e-9, 100e-9)
    assert a.startswith("Vref ref_src 0 pwl(") and a.endswith("+ )")
    pa = " ".join(line[2:] for line in a.split("\n")[1:-1]).split()
    pb = " ".join(line[2:] for line in b.split("\n")[1:-1]).split()
    # 4 points a period after the (0, 0) point: the first 4 periods hold the same points, and the
    # preset-phase run's source ends there
    assert pa == pb[:2 + 8 * 4] and len(pb) > len(pa)
    times = [float(x) for x in pa[0::2]]
    levels = pa[1::2]
    assert times == sorted(times) and len(set(times)) == len(times)
    # a pulse: 0 at its start, vdd 30 ps later, vdd until half a period, 0 30 ps after that
    assert levels[1:5] == ["0", "{vdd}", "{vdd}", "0"]
    assert times[2] - times[1] == pytest.approx(30e-12, abs=1e-17)
    assert times[4] - times[1] == pytest.approx(loop.T_REF_S / 2 + 30e-12, abs=1e-17)


def test_place_reference_takes_the_first_feedback_edge_that_needs_no_shortened_period():
    act = 4
    unstretched = loop.REF_START_S + act * loop.T_REF_S            # 17 ns
    fb = np.array([0.07e-9, 3.4e-9, 7.3e-9, 11.2e-9, 15.1e-9, 19.0e-9, 22.9e-9])
    stretch, edge = loop.place_reference(fb, act, 130e-12)
    assert edge == pytest.approx(19.0e-9) and stretch == pytest.approx(19.0e-9 + 130e-12 - unstretched)
    # an edge just late enough with the 130 ps placement is taken (the stretch then 0 or just above)
    fb2 = np.array([12e-9, unstretched - 130e-12, 20e-9])
    stretch, edge = loop.place_reference(fb2, act, 130e-12)
    assert edge == pytest.approx(unstretched - 130e-12) and stretch == pytest.approx(0, abs=1e-18)
    # the lag at the detector moves the placement by its own amount
    stretch_lag, _ = loop.place_reference(fb, act, 3e-12, 15e-12)
    stretch_nolag, _ = loop.place_reference(fb, act, 3e-12)
    assert stretch_nolag - stretch_lag == pytest.approx(15e-12, abs=1e-18)


def test_place_reference_fails_without_an_edge_or_with_a_gap():
    with pytest.raises(loop.BenchError, match="no feedback edge"):
        loop.place_reference(np.array([1e-9, 5e-9]), 4, 130e-12)
    # the first edge late enough lies more than a period past the unstretched edge: an edge is missing
    with pytest.raises(loop.BenchError, match="more than a period"):
        loop.place_reference(np.array([11e-9, 22e-9]), 4, 130e-12)


def test_check_repeated_start_passes_equal_edges_and_fails_a_moved_missing_or_extra_one():
    a = np.array([0.07e-9, 3.4e-9, 7.3e-9, 11.2e-9, 15.1e-9, 18.87e-9, 22.9e-9])
    t_act = 19.0e-9
    b = a.copy()
    b[5] += 0.04e-12                     # within the tolerance
    b[6] += 30e-12                       # after the acting edge: not compared
    assert loop.check_repeated_start(a, b, t_act) == pytest.approx(0.04e-12, abs=1e-17)
    moved = a.copy()
    moved[3] += 1.05e-9                  # four DCO periods (the failure of the run of 3cefae6)
    with pytest.raises(loop.BenchError, match="did not repeat"):
        loop.check_repeated_start(a, moved, t_act)
    with pytest.raises(loop.BenchError, match="did not repeat"):
        loop.check_repeated_start(a, np.delete(a, 2), t_act)
    with pytest.raises(loop.BenchError, match="did not repeat"):
        loop.check_repeated_start(np.delete(a, 2), a, t_act)
    slightly = a.copy()
    slightly[1] += 0.25e-12
    with pytest.raises(loop.BenchError, match="moved 0.250 ps"):
        loop.check_repeated_start(a, slightly, t_act)
    with pytest.raises(loop.BenchError):
        loop.check_repeated_start(np.array([]), np.array([]), t_act)
