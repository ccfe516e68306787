"""Known-answer tests of the carry bench's measures (benches/carry.py): the one-window dip against
each step's lower settled frequency, the bench's scatter, the bad words of csw_bank's latched
word, the distance to cks, the latency to ld, the placement of the steps, and the failures on
missing or garbled input (no figure, exit 1)."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import carry  # noqa: E402
import dco_closed as dc  # noqa: E402

F0 = 4.0e9
VDD = 0.7


def edges_from(freq, start=0.0, stop=40e-9):
    """p0's rising edges of a clock whose frequency is freq(t) (hertz), cycle by cycle."""
    out, t = [], start
    while t < stop:
        out.append(t)
        t += 1.0 / freq(t)
    return np.array(out)


def test_window_count_is_the_even_count_of_one_reference_period():
    assert carry.window_count(edges_from(lambda t: F0)) == 16
    assert carry.window_count(edges_from(lambda t: 3.0e9)) == 12
    assert carry.window_count(edges_from(lambda t: 3.3e9)) % 2 == 0
    with pytest.raises(carry.CarryError):
        carry.window_count([1e-9, 2e-9])
    with pytest.raises(carry.CarryError):
        carry.window_count([1e-9, 3e-9, 2e-9, 4e-9])


def test_a_known_one_window_dip_is_found_to_one_percent():
    # sixteen periods (one window) 2 MHz slow, 2 ns after the step at 10 ns; the next step at
    # 22 ns, so that its settled window (18-22 ns) lies after the dip
    e = edges_from(lambda t: F0 - 2e6 if 12e-9 <= t < 12e-9 + 16 / F0 else F0, stop=24e-9)
    m = carry.window_count(e)
    dip, baseline, before, after, low, t_low = carry.step_dip(e, 10e-9, 22e-9, m)
    assert dip == pytest.approx(2e6, rel=0.01)
    assert baseline == pytest.approx(F0, rel=1e-9) and low == pytest.approx(F0 - 2e6, rel=1e-6)
    assert t_low == pytest.approx(12e-9, abs=1 / F0)
    # a short dip: 0.5 ns at 16 MHz slow is 2 MHz over one 4 ns window
    e = edges_from(lambda t: F0 - 16e6 if 12e-9 <= t < 12.5e-9 else F0, stop=20e-9)
    assert carry.step_dip(e, 10e-9, 18e-9, 16)[0] == pytest.approx(2e6, rel=0.02)
    # a dip that reaches into the settled window after the step lowers the baseline with it
    e = edges_from(lambda t: F0 - 2e6 if 12e-9 <= t < 12e-9 + 16 / F0 else F0, stop=20e-9)
    assert carry.step_dip(e, 10e-9, 18e-9, 16)[0] < 1.5e6
    # no dip where there is none: a clock at a constant frequency
    e = edges_from(lambda t: F0, stop=20e-9)
    assert abs(carry.step_dip(e, 10e-9, 18e-9, 16)[0]) < 1e3
    # the after-window is a baseline, not a compared window: 2 MHz slow over the last 20 periods
    # before the next step lowers the baseline and reads no dip
    e = edges_from(lambda t: F0 - 2e6 if 18e-9 - 20 / F0 <= t < 18.5e-9 else F0, stop=20e-9)
    dip, baseline = carry.step_dip(e, 10e-9, 18e-9 + 1e-13, 16)[:2]
    assert baseline == pytest.approx(F0 - 2e6, rel=1e-6) and dip < 1e3


def fll_response(f_from, f_to, t_load, tau=1e-9):
    return lambda t: f_from if t < t_load else f_to + (f_from - f_to) * np.exp(-(t - t_load) / tau)


def test_the_flls_own_response_is_no_dip_in_either_direction():
    step = 1.3e6          # one fine LSB and the prop unit at 4 GHz
    down = edges_from(fll_response(F0, F0 - step, 11.2e-9), stop=20e-9)
    dip, baseline, before, after, _, _ = carry.step_dip(down, 10e-9, 18e-9, 16)
    assert before == pytest.approx(F0, rel=1e-9) and after == pytest.approx(F0 - step, abs=0.1 * step)
    assert baseline == after and -0.02 * step < dip < 0     # the windows before the after-window lie above it
    up = edges_from(fll_response(F0 - step, F0, 11.2e-9), stop=20e-9)
    dip, baseline, before, after, _, _ = carry.step_dip(up, 10e-9, 18e-9, 16)
    assert baseline == before and dip < 1e3                 # every window lies above the lower one
    # a packet on top of the response is found: 2 MHz over a window, less the response's share
    packet = edges_from(lambda t: fll_response(F0, F0 - step, 11.2e-9)(t) - (16e6 if 11.3e-9 <= t < 11.8e-9 else 0.0),
                        stop=20e-9)
    assert carry.step_dip(packet, 10e-9, 18e-9, 16)[0] == pytest.approx(2e6, rel=0.25)
    assert carry.step_dip(packet, 10e-9, 18e-9, 16)[0] > 1.5e6


def test_the_worst_dip_over_steps_in_both_orders():
    def clock(dips):
        def f(t):
            for t0, d in dips:
                if t0 <= t < t0 + 16 / F0:
                    return F0 - d
            return F0
        return edges_from(f, stop=48e-9)

    times = [10e-9, 22e-9, 34e-9]
    for dips, worst in (([(12e-9, 2e6), (24e-9, 3e6)], 1), ([(12e-9, 3e6), (24e-9, 2e6)], 0)):
        best, index, rows = carry.worst_dip(clock(dips), times, 46e-9, 16)
        assert best == pytest.approx(3e6, rel=0.01) and index == worst and len(rows) == 3
        assert rows[2][0] == pytest.approx(0.0, abs=1e3)
    with pytest.raises(carry.CarryError):
        carry.worst_dip(clock([]), [18e-9, 10e-9], 34e-9, 16)        # times that do not increase
    with pytest.raises(carry.CarryError):
        carry.worst_dip(clock([]), [], 34e-9, 16)
    with pytest.raises(carry.CarryError):
        carry.step_dip(clock([]), 1e-9, 9e-9, 16)                     # no whole window before the step
    with pytest.raises(carry.CarryError):
        carry.step_dip(clock([]), 10e-9, 10.5e-9, 16)                 # no window between the steps


A, B = carry.CODE_A, carry.CODE_B


def bank_wave(stop=12e-9, step=1e-12, loads=(), late=None, cross_in_p1=None):
    """A run's waves: g1 high over the first 45 % of each 500 ps phi period, ld high over 60-90 %
    of it at the given load periods' starts; the latched word A until the first load, then B, A,..
    each changing in p2 (70 % of the period). late: (bit, period start) for a bit of the first
    load taken one period late; cross_in_p1: a bit of the first load taken inside p1 (at 20 %)."""
    t = np.arange(0.0, stop + step / 2, step)
    phase = (t % 500e-12) / 500e-12
    wave = {"time": t, "v(xcsw.g1)": np.where(phase < 0.45, VDD, 0.0),
            "v(phi)": np.where(phase < 0.5, VDD, 0.0), "v(xcsw.cks)": np.where(((t - 20e-12) % 500e-12) < 250e-12, VDD, 0.0)}
    ld = np.zeros_like(t)
    for start in loads:
        ld[(t >= start + 300e-12) & (t < start + 450e-12)] = VDD
    wave["v(xcsw.ld)"] = ld
    words = [A if j % 2 == 0 else B for j in range(len(loads) + 1)]
    for i in range(dc.FINE_BITS + 1):
        level = np.zeros_like(t)
        for j, word in enumerate(words):
            value = (word[0] >> i) & 1 if i < dc.FINE_BITS else word[1]
            when = 0.0 if j == 0 else loads[j - 1] + 350e-12
            if j == 1 and late and late[0] == i:
                when = late[1] + 350e-12
            if j == 1 and cross_in_p1 is not None and cross_in_p1 == i:
                when = loads[0] + 100e-12
            level = np.where(t >= when, value * VDD, level)
        wave[dc.LATCHED[i]] = level
    return wave


def test_bad_words_none_when_the_word_changes_whole_in_p2():
    wave = bank_wave(loads=(6.5e-9, 9e-9))
    count, found = carry.bad_words(wave, [5.3e-9, 7.9e-9], [A, B, A], VDD, start=1e-9)
    assert count == 0 and found == []


def test_a_word_neither_old_nor_new_is_counted_once_and_a_bit_crossing_in_p1_is_counted():
    # fine9 taken one period late: one period holds 0/1 (neither 511/0 nor 512/1), once
    wave = bank_wave(loads=(6.5e-9, 9e-9), late=(9, 7.0e-9))
    count, found = carry.bad_words(wave, [5.3e-9, 7.9e-9], [A, B, A], VDD, start=1e-9)
    assert count == 1 and found[0][0] == pytest.approx(7.0e-9, abs=2e-12) and found[0][2] == [(0, 1)]
    # prop taken inside p1: that period is counted (its words are the old and the new ones)
    wave = bank_wave(loads=(6.5e-9, 9e-9), cross_in_p1=dc.FINE_BITS)
    count, found = carry.bad_words(wave, [5.3e-9, 7.9e-9], [A, B, A], VDD, start=1e-9)
    assert count == 1 and found[0][0] == pytest.approx(6.5e-9, abs=2e-12)
    # before the first step only the first code is allowed
    count, _ = carry.bad_words(bank_wave(loads=(6.5e-9, 9e-9)), [7.9e-9, 8.9e-9], [A, B, A], VDD, start=1e-9)
    assert count >= 1
    # one code more than steps; a missing latched bit; no switching period
    with pytest.raises(carry.CarryError):
        carry.bad_words(wave, [5.3e-9], [A, B, A], VDD)
    broken = dict(wave)
    del broken["v(xcsw.qfine3)"]
    with pytest.raises(KeyError):
        carry.bad_words(broken, [5.3e-9, 7.9e-9], [A, B, A], VDD, start=1e-9)
    flat = dict(wave) | {"v(xcsw.g1)": np.zeros_like(wave["time"])}
    with pytest.raises(carry.CarryError):
        carry.bad_words(flat, [5.3e-9, 7.9e-9], [A, B, A], VDD, start=1e-9)


def test_latency_aperture_and_phase_pick_the_worst_in_both_orders():
    ld = np.array([6.2e-9, 9.4e-9, 12.0e-9])
    for upd in ([5.0e-9, 8.0e-9], [5.2e-9, 7.9e-9]):
        lat = carry.latencies(upd, ld, 11e-9)
        assert lat == pytest.approx([6.2e-9 - upd[0], 9.4e-9 - upd[1]], rel=1e-9, abs=0)
    assert max(carry.latencies([5.0e-9, 8.0e-9], ld, 11e-9)) == pytest.approx(1.4e-9, rel=1e-9, abs=0)
    assert min(carry.latencies([5.2e-9, 7.9e-9], ld, 11e-9)) == pytest.approx(1.0e-9, rel=1e-9, abs=0)
    with pytest.raises(carry.CarryError):
        carry.latencies([5.0e-9, 6.0e-9], ld, 11e-9)                 # no ld before the next step
    cks = np.arange(0.0, 10e-9, 500e-12) + 20e-12
    for upd in ([1.523e-9, 3.0185e-9], [3.0185e-9 + 1e-9, 1.523e-9 + 1e-9]):
        assert min(carry.nearest_distance(upd, cks)) == pytest.approx(1.5e-12, abs=1e-16)
    assert carry.nearest_offset([1.523e-9, 3.0185e-9], cks) == pytest.approx([3e-12, -1.5e-12], abs=1e-16)
    with pytest.raises(carry.CarryError):
        carry.nearest_distance([1e-9], [])
    phi = np.arange(0.0, 10e-9, 500e-12)
    assert carry.phases([1.125e-9, 2.4e-9], phi) == pytest.approx([0.25, 0.8])
    with pytest.raises(carry.CarryError):
        carry.phases([11e-9], phi)
    assert carry.largest_gap([k / 20 for k in range(20)]) == pytest.approx(0.05)
    assert carry.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)


def test_crossings_refuse_garbled_waves():
    t = np.linspace(0, 1e-9, 11)
    assert carry.crossings(t, np.where(t > 0.45e-9, VDD, 0.0), VDD / 2) == pytest.approx([0.45e-9], rel=1e-9, abs=0)
    assert len(carry.crossings(t, np.zeros_like(t), VDD / 2)) == 0
    for bad in (np.where(t > 0.5e-9, np.nan, 0.0), np.zeros(5)):
        with pytest.raises(carry.CarryError):
            carry.crossings(t, bad, VDD / 2)
    with pytest.raises(carry.CarryError):
        carry.crossings(t[::-1], np.zeros_like(t), VDD / 2)


def test_the_steps_are_placed_on_run_a_edges_with_the_slip():
    phi = np.arange(0.0, carry.REF_STOP_S, 500e-12) + 100e-12
    cks = phi + 30e-12
    phi_at, period = carry.predictor(phi, carry.REF_STOP_S)
    cks_at, _ = carry.predictor(cks, carry.REF_STOP_S)
    assert period == pytest.approx(500e-12, rel=1e-9, abs=0)
    targets = carry.step_targets(phi_at, cks_at, period)
    assert len(targets) == carry.STEPS == 24
    # the first step on a cks rise of run (a), at its offset; each later one with its slip
    # (cks rises 130 ps into each 500 ps period, and T_FIRST_S, 12 ns, is a whole number of them)
    assert carry.T_FIRST_S == pytest.approx(12e-9, rel=1e-12, abs=0)
    assert targets[0] == pytest.approx(12.13e-9 + carry.APERTURE_OFFSETS_S[0], abs=1e-15)
    for j in range(len(carry.APERTURE_OFFSETS_S)):
        off = (targets[j] - carry.slip_before(j) - carry.APERTURE_OFFSETS_S[j] - 130e-12) % 500e-12
        assert min(off, 500e-12 - off) < 1e-15
    for k in range(carry.PHASES):
        j = len(carry.APERTURE_OFFSETS_S) + k
        off = (targets[j] - carry.slip_before(j) - 100e-12 - k / 20 * 500e-12) % 500e-12
        assert min(off, 500e-12 - off) < 1e-15
    # the slip: a whole gap at code B a pair of steps (2.55 ps at the design's share), the gap less
    # the lag before a step back to code A (1.91 ps)
    assert carry.slip_before(0) == 0 and carry.slip_before(2) == pytest.approx(carry.SLIP_SHARE * carry.T_GAP_S, rel=1e-9, abs=0)
    assert carry.SLIP_SHARE * carry.T_GAP_S == pytest.approx(2.55e-12, rel=0.01, abs=0)
    assert carry.slip_before(1) == pytest.approx(1.91e-12, rel=0.01, abs=0)
    assert carry.slip_before(3) == pytest.approx(carry.slip_before(2) + carry.slip_before(1), rel=1e-9, abs=0)
    assert carry.slip_before(4) == pytest.approx(2 * carry.slip_before(2), rel=1e-9, abs=0)
    assert all(abs(x) <= carry.APERTURE_S - 3e-12 + 1e-18 for x in carry.APERTURE_OFFSETS_S)
    assert all(b - a > 7e-9 for a, b in zip(targets, targets[1:])) and targets[-1] < carry.STEP_STOP_S - 4e-9
    with pytest.raises(carry.CarryError):
        carry.predictor(phi[:5], carry.REF_STOP_S)


def test_the_codes_and_the_band():
    words, levels = carry.codes_of(1, 4)
    assert words == [A, B, A, B, A]
    assert sum(levels[0][f"fine{i}"] << i for i in range(10)) == 511 and levels[0]["prop"] == 0
    assert sum(levels[1][f"fine{i}"] << i for i in range(10)) == 512 and levels[1]["prop"] == 1
    assert all(levels[0][f"fine{i}"] != levels[1][f"fine{i}"] for i in range(10))
    assert all(lv["lp"] == 0 and lv["band0"] == 1 for lv in levels)
    # tt: 4 GHz at band 2 fine 600; ff at band 4 fine 202 (cells/csw_bank.sp): band 4, not 3
    assert carry.band_for(2 * dc.BAND_STEP_LSB + 600) == 2
    assert carry.band_for(4 * dc.BAND_STEP_LSB + 202) == 4
    assert carry.band_for(1 * dc.BAND_STEP_LSB + 515) == 1


def test_a_failed_run_prints_no_figure_and_exits_1(monkeypatch, tmp_path, capsys):
    for key, value in {"SIGNOFF_RFAC": "1.0", "SIGNOFF_CFAC": "1.0", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
                       "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(dc, "bias_vsw", lambda: {0: 0.132, 1: 0.158})
    monkeypatch.setattr(dc, "RUNS", [("carry_ref.sp", 1, 0, 10.0, 9.0)])

    def failing(*args, **kwargs):
        raise dc.BenchError("ngspice failed on carry_ref.sp (exit 0)")

    monkeypatch.setattr(dc, "simulate", failing)
    assert carry.run() == 1
    out = capsys.readouterr()
    assert "=" not in out.out and "carry bench failed" in out.err
    assert (tmp_path / "carry_runs.txt").exists()
    # a run whose waves lack a vector fails the same way
    t = np.linspace(0, carry.REF_STOP_S, 1000)
    monkeypatch.setattr(dc, "simulate", lambda *a, **k: [{"time": t, "v(p0)": np.zeros_like(t)}])
    assert carry.run() == 1
    assert "=" not in capsys.readouterr().out


def test_simulate_refuses_missing_or_garbled_vectors(monkeypatch, tmp_path):
    for key, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "/h", "SIGNOFF_NETLIST": str(tmp_path / "n.spice")}.items():
        monkeypatch.setenv(key, value)
    (tmp_path / "n.spice").write_text(".subckt csw_bank vdd vss vs phi phib lp band0 band1 band2 fine0 fine1 fine2 "
                                      "fine3 fine4 fine5 fine6 fine7 fine8 fine9 prop en upd\n.ends\n")
    monkeypatch.setattr(dc, "RUNS", [])
    contents = {}

    def ngspice(path, log, about, cwd=None):
        (tmp_path / "carry_ref_a.dat").write_text(contents["text"])
        return SimpleNamespace(text="", stdout="", returncode=0, wall_s=1.0, cpu_s=1.0)

    monkeypatch.setattr(dc.spice_run, "ngspice", ngspice)
    lines = dc.params([dc.levels(2, 511, prop=0)], steps=carry.STEPS)
    names = ["time", *carry.VECTORS]
    rows = "\n".join(" ".join(f"{t * 1e-9:.6e}" if i == 0 else "0.1" for i in range(len(names))) for t in range(20))
    contents["text"] = " ".join(names) + "\n" + rows + "\n"
    (wave,) = dc.simulate("carry_ref", "t", lines, [({}, "a")], 19e-9, carry.VECTORS)
    assert set(carry.VECTORS) <= set(wave)
    deck = (tmp_path / "carry_ref.sp").read_text()
    assert "{t_s24+t_edge}" in deck and ".save " + " ".join(carry.VECTORS) in deck
    # a vector missing
    short = [n for n in names if n != "v(xcsw.ld)"]
    contents["text"] = " ".join(short) + "\n" + "\n".join(" ".join(f"{t * 1e-9:.6e}" if i == 0 else "0.1"
                                                                  for i in range(len(short))) for t in range(20)) + "\n"
    with pytest.raises(dc.BenchError, match="lacks"):
        dc.simulate("carry_ref", "t", lines, [({}, "a")], 19e-9, carry.VECTORS)
    # garbled rows, and a record that stops short
    contents["text"] = " ".join(names) + "\n" + "\n".join(["1e-9 0.1"] * 20) + "\n"
    with pytest.raises((dc.BenchError, ValueError)):
        dc.simulate("carry_ref", "t", lines, [({}, "a")], 19e-9, carry.VECTORS)
    contents["text"] = " ".join(names) + "\n" + rows + "\n"
    with pytest.raises(dc.BenchError, match="stopped at"):
        dc.simulate("carry_ref", "t", lines, [({}, "a")], 30e-9, carry.VECTORS)
    # a run that assigns a step beyond the deck's
    with pytest.raises(dc.BenchError, match="beyond"):
        dc.simulate("carry_ref", "t", dc.params([dc.levels(2, 511, prop=0)]), [({"t_s2": "1e-8"}, "a")], 19e-9)
