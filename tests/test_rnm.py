"""Tests of the real-number models (model/rnm/*.sv) against independent answers.

Each test runs one small Icarus bench of tests/cases/rnm_tb.sv and compares what it prints with
a closed form computed here from the parameter file (read by this file's own small parser, not
by the models' reader), with an explicit tolerance:
  - the DCO's period at two codes equals t0 + fine * tfine + prop * tprop within 0.01 ps;
  - the FLL's lag has the time constant 1 / (2 pi fll_bw_hz) within 2 %;
  - the phase random walk is jitter_ref_ps rms per reference cycle within 10 % (3000 samples:
    the estimate's own spread is about 1.3 %);
  - the divider counts exactly N DCO edges an output cycle at each N = 12..20, delay div_delay_ps;
  - the detector's decision flips at the offset (both signs of the offset), and is random only
    inside the metastability window;
  - the Csw bank's capture (the DCO model's upd): with en = 1 a change of fine and prop with no
    upd toggle leaves the period at the old code's closed form (within 0.01 ps over 30 ns); a
    toggle changes the period from the rising edge 2 to 3 phi periods (2 to 3 times twice the old
    code's period) after it, at six phases of phi, and the period settles at the new code's; with
    en = 0 the loaded code follows the pins at once, and the ring started again runs at their code;
  - an out-of-range real, an unknown code, an unknown upd, a code outside the divider's coding, a
    missing key, a garbled line or a missing +params= stops the simulation (non-zero exit).
The input is tests/cases/params_test.txt, a hand-written test input (not measured figures).
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests/cases/params_test.txt"
SOURCES = [ROOT / "model/rnm" / f for f in ("rnm_pkg.sv", "dco_rnm.sv", "div_rnm.sv", "pfd_rnm.sv")]
BENCH = ROOT / "tests/cases/rnm_tb.sv"


def read_params(path):
    """key -> text of the value, from `key value` lines; '#' lines and blank lines skipped."""
    out = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        assert len(words) == 2, line
        out[words[0]] = words[1]
    return out


P = read_params(PARAMS)


def num(key):
    return float(P[key])


def period_closed_form(band, fine, prop, lp):
    return (num(f"t0_ps_lp{lp}_band{band}") + fine * num(f"tfine_ps_lp{lp}_band{band}")
            + prop * num(f"tprop_ps_lp{lp}"))


def nsel_of(n):
    """The design's divider coding: N/2 = 8 + 4 n2 + 2 n1 + n0 (n3 = 0), or 4 + 2 n1 + n0 (n3 = 1)."""
    r = n // 2
    if r >= 8:
        return r - 8
    return 8 | (r - 4)


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog/vvp are not on PATH: the model tests cannot run")
    out = tmp_path_factory.mktemp("rnm") / "rnm_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out), *map(str, SOURCES), str(BENCH)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    def run(test, params=PARAMS, seed=1, **args):
        cmd = ["vvp", "-n", str(out), f"+test={test}", f"+seed={seed}"]
        if params is not None:
            cmd.append(f"+params={params}")
        cmd += [f"+{k}={v}" for k, v in args.items()]
        return subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    return run


def values(done, key):
    assert done.returncode == 0, done.stdout + done.stderr
    found = [line.split()[1:] for line in done.stdout.splitlines() if line.split()[:1] == [key]]
    assert found, f"no `{key}` line in:\n{done.stdout}"
    return found


@pytest.mark.parametrize("band,fine,prop,lp", [(2, 300, 1, 0), (6, 900, 0, 1)])
def test_dco_period_is_the_table(sim, band, fine, prop, lp):
    got = float(values(sim("dco_period", band=band, fine=fine, prop=prop, lp=lp), "period_ps")[0][0])
    want = period_closed_form(band, fine, prop, lp)
    assert abs(got - want) <= 0.01, (got, want)


def test_dco_period_differs_between_the_two_codes(sim):
    # guards against a bench that prints one fixed period: the two codes are 100 ps apart
    a = float(values(sim("dco_period", band=2, fine=300, prop=1, lp=0), "period_ps")[0][0])
    b = float(values(sim("dco_period", band=6, fine=900, prop=0, lp=1), "period_ps")[0][0])
    assert abs((b - a) - (period_closed_form(6, 900, 0, 1) - period_closed_form(2, 300, 1, 0))) <= 0.02


@pytest.mark.parametrize("lp", [0, 1])
def test_fll_lag_time_constant(sim, lp):
    band, fine_a, fine_b = 3, 100, 900
    done = sim("dco_step", band=band, fine=fine_a, fine2=fine_b, prop=0, lp=lp)
    target = period_closed_form(band, fine_b, 0, lp)
    start = period_closed_form(band, fine_a, 0, lp)
    pts = [(float(t), float(p)) for t, p in values(done, "edge")]
    # the deviation from the new target, where it is above 1 % of the step (clear of rounding)
    use = [(t, math.log((p - target) / (start - target))) for t, p in pts
           if (p - target) / (start - target) > 0.01]
    assert len(use) > 50
    n = len(use)
    mt = sum(t for t, _ in use) / n
    my = sum(y for _, y in use) / n
    slope = sum((t - mt) * (y - my) for t, y in use) / sum((t - mt) ** 2 for t, _ in use)
    tau = -1.0 / slope
    want = 1e12 / (2 * math.pi * num(f"fll_bw_hz_lp{lp}"))
    assert abs(tau / want - 1) <= 0.02, (tau, want)


@pytest.mark.parametrize("lp", [0, 1])
def test_phase_random_walk_per_reference_cycle(sim, lp):
    done = sim("dco_jitter", band=2, fine=300, prop=1, lp=lp, seed=3)
    m = int(values(done, "cycles")[0][0])
    period = float(values(done, "period_ps")[0][0])
    rms = float(values(done, "walk_rms_ps")[0][0])
    want = num(f"jitter_ref_ps_lp{lp}") * math.sqrt(m * period / 4000.0)
    assert abs(rms / want - 1) <= 0.10, (rms, want)


@pytest.mark.parametrize("n", [12, 14, 16, 18, 20])
def test_divider_counts_n(sim, n):
    done = sim("div", band=2, fine=300, prop=0, lp=0, nsel=nsel_of(n))
    counts = [int(v[0]) for v in values(done, "count")]
    assert len(counts) == 20 and set(counts) == {n}, counts
    delays = [float(v[0]) for v in values(done, "delay_ps")]
    assert all(abs(d - num("div_delay_ps")) <= 1e-3 for d in delays), delays


@pytest.mark.parametrize("code", [0b1100, 0b1000, 0b1001, 0b0011, 0b0111])
def test_divider_code_outside_the_coding_stops(sim, code):
    done = sim("div", band=2, fine=300, prop=0, lp=0, nsel=code)
    assert done.returncode != 0
    assert "div_rnm: nsel" in done.stdout


def pfd_ones(sim, d_ps, params=PARAMS):
    done = sim("pfd", params=params, d_fs=int(round(d_ps * 1000)))
    return int(values(done, "ones")[0][0])


def test_detector_flips_at_the_offset(sim):
    off, meta = num("pfd_offset_ps"), num("pfd_meta_ps")
    assert pfd_ones(sim, off + meta + 0.2) == 200
    assert pfd_ones(sim, off - meta - 0.2) == 0
    assert pfd_ones(sim, 300.0) == 200
    assert pfd_ones(sim, -300.0) == 0
    inside = pfd_ones(sim, off)
    assert 60 <= inside <= 140, inside   # a fair draw inside the window: 100 +- 5.7 sigma


def test_detector_follows_a_negative_offset(sim, tmp_path):
    # the same detector with the offset moved to -4 ps: +-(meta + 0.2) about -4 ps flips it,
    # where the file's own offset (+1.5 ps) would give 1 at both of these points
    text = re.sub(r"(?m)^pfd_offset_ps .*$", "pfd_offset_ps -4.0", PARAMS.read_text())
    moved = tmp_path / "params_offset.txt"
    moved.write_text(text)
    meta = num("pfd_meta_ps")
    assert pfd_ones(sim, -4.0 + meta + 0.2, moved) == 200
    assert pfd_ones(sim, -4.0 - meta - 0.2, moved) == 0


def test_out_of_range_real_stops(sim):
    done = sim("range")
    assert done.returncode != 0
    assert "left its range" in done.stdout and "no_stop" not in done.stdout


def test_latch_stops_the_ring_until_the_en_pulse(sim):
    """A latch pulse at 20 ns stops the ring at its next cycle (at most one edge after it) until
    en falls (40 ns); en back at 60 ns starts it again: about 20 ns / 0.25 ns edges each side at
    band 2 (4.1 to 4.5 GHz), a factor of 2 caught either way."""
    done = sim("latch", band=2, fine=512, prop=1, lp=0)
    got = {key: float(values(done, key)[0][0])
           for key in ("edges_before", "edges_latched", "edges_after", "latches", "last_before_ps")}
    period = period_closed_form(2, 512, 1, 0)
    assert got["latches"] == 1
    assert got["edges_latched"] <= 1 and got["last_before_ps"] <= 20000.0 + 1.5 * period
    assert 0.75 * 20000.0 / period <= got["edges_before"] <= 20000.0 / period + 1
    # the restart begins at 1.5 times the period (the model's START_RATIO) and settles with the lag
    assert 0.6 * 20000.0 / period <= got["edges_after"] <= 20000.0 / period + 1


def test_unknown_latch_stops(sim):
    done = sim("x_latch")
    assert done.returncode != 0
    assert "unknown code" in done.stdout and "no_stop" not in done.stdout


def events(done):
    """The capture benches' lines: edge times, and (time, fine, prop) of the pins and of the loaded
    code, the toggle times."""
    assert done.returncode == 0, done.stdout + done.stderr
    out = {"edge": [], "pins": [], "loaded": [], "toggle": []}
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] in out:
            out[words[0]].append(float(words[1]) if len(words) == 2 else
                                 (float(words[1]), int(words[2]), int(words[3])))
    assert out["edge"] and out["pins"], done.stdout
    return out


def spacings(edges, start, end):
    """(edge time, time to the next edge) of the rising edges in [start, end)."""
    return [(a, b - a) for a, b in zip(edges, edges[1:]) if start <= a < end]


def test_capture_takes_a_code_only_after_an_upd_toggle(sim):
    """Band 2, lp 0: fine 300 prop 1 (250.225 ps) <-> fine 700 prop 0 (267.8 ps). A code on the pins
    with no toggle is not taken; a toggle at t changes the period from an edge in (t + 2 Tphi,
    t + 3 Tphi], Tphi twice the old code's period; 1 or 4 phi periods (a factor of 2) fail."""
    ev = events(sim("capture"))
    edges, toggles = ev["edge"], ev["toggle"]
    assert len(toggles) == 6 and len(ev["pins"]) == 7
    ratios = []
    for (t_pins, fine_new, prop_new), (t_old, fine_old, prop_old), t_tog in zip(ev["pins"][1:], ev["pins"], toggles):
        old = period_closed_form(2, fine_old, prop_old, 0)
        new = period_closed_form(2, fine_new, prop_new, 0)
        assert abs(new - old) > 10.0
        # not taken: every cycle from the pins' change to the toggle at the old code's period
        held = spacings(edges, t_pins, t_tog)
        assert len(held) > 100 and all(abs(d - old) <= 0.01 for _, d in held), (t_pins, old)
        assert not [x for x in ev["loaded"] if t_pins <= x[0] < t_tog]
        # taken: the first cycle off the old period starts 2 to 3 phi periods after the toggle
        after = spacings(edges, t_tog, t_tog + 60000.0)
        t_load = next(t for t, d in after if abs(d - old) > 0.05)
        ratio = (t_load - t_tog) / (2 * old)
        assert 2.0 < ratio <= 3.0 + 1e-6, (t_tog, ratio)
        ratios.append(ratio)
        loads = [x for x in ev["loaded"] if t_tog <= x[0] < t_tog + 60000.0]
        assert len(loads) == 1 and abs(loads[0][0] - t_load) <= 1e-3 and loads[0][1:] == (fine_new, prop_new), loads
        # and settled at the new code's period
        assert abs(after[-1][1] - new) <= 0.01, (after[-1], new)
    # six phases of the toggle against phi: both ends of the span are met
    assert min(ratios) < 2.3 and max(ratios) > 2.7, ratios


def test_capture_is_transparent_while_en_is_low(sim):
    """en 0 from 60 to 70 ns: the pins' code (fine 700 prop 0) loaded at once at 61 ns with no
    toggle, and the ring started at 70 ns settles at its period, not at the old code's."""
    ev = events(sim("transparent"))
    assert (61000.0, 700, 0) in ev["pins"]
    assert [x for x in ev["loaded"] if 60000.0 <= x[0] < 70000.0] == [(61000.0, 700, 0)], ev["loaded"]
    assert not [t for t in ev["edge"] if 60300.0 < t < 70000.0]   # stopped
    last = spacings(ev["edge"], 120000.0, 130000.0)
    new, old = period_closed_form(2, 700, 0, 0), period_closed_form(2, 300, 1, 0)
    assert last and all(abs(d - new) <= 0.01 for _, d in last), (last[-1], new, old)


def test_unknown_upd_stops(sim):
    done = sim("x_upd")
    assert done.returncode != 0
    assert "unknown upd" in done.stdout and "no_stop" not in done.stdout


def test_unknown_code_stops(sim):
    done = sim("x_code")
    assert done.returncode != 0
    assert "unknown code" in done.stdout and "no_stop" not in done.stdout


@pytest.mark.parametrize("edit,message", [
    (lambda t: re.sub(r"(?m)^div_delay_ps .*\n", "", t), "div_delay_ps is missing"),
    (lambda t: t.replace("t0_ps_lp0_band2 237.000", "t0_ps_lp0_band2 23x7"), "is not a number"),
    (lambda t: t.replace("t0_ps_lp0_band2 237.000", "t0_ps_lp0_band2 237.0 ps"), "is not `key value`"),
    (lambda t: t.replace("t0_ps_lp0_band2 237.000", "t0_ps_lp0_band2"), "is not `key value`"),
    (lambda t: t.replace("t0_ps_lp0_band2 237.000", "t0_ps_lp0_band2 5000"), "outside its range"),
    (lambda t: t + "pfd_meta_ps 0.5\n", "repeats key"),
])
def test_parameter_reader_stops_on_a_bad_file(sim, tmp_path, edit, message):
    bad = tmp_path / "params_bad.txt"
    bad.write_text(edit(PARAMS.read_text()))
    done = sim("dco_period", params=bad, band=2, fine=300, prop=1, lp=0)
    assert done.returncode != 0
    assert message in done.stdout, done.stdout


def test_parameter_reader_needs_the_plusarg(sim):
    done = sim("dco_period", params=None, band=2, fine=300, prop=1, lp=0)
    assert done.returncode != 0
    assert "+params=FILE is missing" in done.stdout
