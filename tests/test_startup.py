"""Tests of the startup bench's measurement and deck (benches/startup.py), on synthetic clocks
with known answers: times to 1 ps, frequencies to 1 ppm, unless a test says otherwise."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_measure as dm  # noqa: E402
import startup as su  # noqa: E402

CASES = ROOT / "tests" / "cases" / "startup"
VDD = 0.7
EDGE = 20e-12


def trapezoid(t, rises, period):
    """A clock of the given rising-edge starts (each EDGE long, mid-swing EDGE / 2 later), high
    for half of period after each."""
    v = np.zeros_like(t)
    for r in rises:
        x = t - r
        v = np.maximum(v, np.where((x >= 0) & (x < EDGE), x / EDGE,
                                   np.where((x >= EDGE) & (x < period / 2), 1.0,
                                            np.where((x >= period / 2) & (x < period / 2 + EDGE),
                                                     1 - (x - period / 2) / EDGE, 0.0))))
    return VDD * v


def edges_of(rises, period, stop=11e-9):
    t = np.arange(0, stop, 1e-12)
    return su.clock_edges(t, trapezoid(t, rises, period), np.full_like(t, VDD))


def case_of(rises, period, event=0.0, end=11e-9, stop=None, f=4e9):
    return su.measure_case("x", edges_of(rises, period, stop or end), event, end, f)


def test_known_start_time():
    # 4 GHz from 3.2 ns: the first mid-swing crossing at 3.21 ns
    rises = 3.2e-9 + 250e-12 * np.arange(40)
    case = case_of(rises, 250e-12)
    assert case.t_run_s == pytest.approx(3.21e-9, abs=1e-12)
    assert case.f_hz == 4e9
    # judged against half or twice its frequency it never runs
    assert case_of(rises, 250e-12, f=2e9).t_run_s is None and case_of(rises, 250e-12, f=8e9).t_run_s is None
    # from an event at 2 ns the same clock has run 1.21 ns later
    later = case_of(rises, 250e-12, event=2e-9, end=13e-9, stop=13e-9)
    assert later.t_run_s == pytest.approx(1.21e-9, abs=1e-12)


def test_slow_start_counts_until_the_settled_frequency():
    # 2 GHz until 4 ns (a factor of 2 off), then 4 GHz: time to the first 4 GHz period's edge
    slow = 0.5e-9 + 500e-12 * np.arange(8)                  # 0.5 .. 4.0 ns
    fast = 4.25e-9 + 250e-12 * np.arange(30)               # the period after 4.0 ns is 250 ps
    case = case_of(np.r_[slow, fast], 250e-12)
    assert case.t_run_s == pytest.approx(4.01e-9, abs=1e-12)
    # 4.9 % off for two periods is inside, 5.1 % off outside
    inside = np.cumsum(np.r_[0.5e-9, np.full(3, 250e-12), 250e-12 / 1.049, 250e-12 / 1.049, np.full(40, 250e-12)])
    assert case_of(inside, 240e-12).t_run_s == pytest.approx(0.51e-9, abs=1e-12)
    outside = np.cumsum(np.r_[0.5e-9, np.full(3, 250e-12), 250e-12 / 1.051, 250e-12 / 1.051, np.full(40, 250e-12)])
    assert case_of(outside, 240e-12).t_run_s == pytest.approx(outside[5] + 10e-12, abs=1e-12)


def test_a_clock_that_never_starts_has_no_time():
    case = case_of([], 250e-12)
    assert case.t_run_s is None and "no time" in case.note
    assert su.settled_frequency(edges_of([], 250e-12), 9e-9, 11e-9) is None
    none = su.measure_case("x", edges_of(3e-9 + 250e-12 * np.arange(40), 250e-12), 0, 11e-9, None)
    assert none.t_run_s is None and "no settled frequency" in none.note
    with pytest.raises(dm.MeasureError):
        su.measure_case("x", [], 0, 11e-9, float("nan"))


def test_settled_frequency_even_whole_periods():
    # alternating 245 / 255 ps periods (the fout/2 pattern): an even count averages them to 4 GHz
    e = 1e-9 + np.r_[0.0, np.cumsum(np.tile([245e-12, 255e-12], 20))]
    assert su.settled_frequency(e, 2e-9, 4e-9) == pytest.approx(4e9, rel=1e-6)
    assert su.settled_frequency(e, 2e-9, 2.3e-9) is None                 # one period
    with pytest.raises(dm.MeasureError):
        su.settled_frequency(e[::-1], 2e-9, 4e-9)


def _clock(start, stop, f):
    return start + np.arange(int((stop - start) * f) + 1) / f


def test_judge_uses_the_settled_frequencies_of_vdd_and_after_the_step():
    # the chain's clock at 4 GHz from 0.5 ns on; 3.8 GHz after the step; the latched run dead; the
    # bias-off run at 4 GHz from 1.5 ns after its en rise; fb an edge every 16 periods; the ring's
    # edges those of the clock
    t_step = su.T_STEP_S
    before = 0.5e-9 + 250e-12 * np.arange(int((t_step - 0.5e-9) / 250e-12))
    after = before[-1] + 250e-12 + 1 / 3.8e9 * np.arange(int((su.CHAIN_STOP_S - before[-1]) * 3.8e9))
    chain = np.r_[before, after] + 10e-12
    off = _clock(su.T_OFF_S + 1.5e-9, su.BIAS_OFF_STOP_S, 4e9)
    edges = {"chain": chain, "latched": np.array([]), "bias_off": off}
    fb = {"chain": chain[::16], "latched": np.array([]), "bias_off": off[::16]}
    cases, f_vdd, f_step = su.judge(edges, fb, edges)
    assert f_vdd == pytest.approx(4e9, rel=1e-6) and f_step == pytest.approx(3.8e9, rel=1e-6)
    by = {c.name: c for c in cases}
    assert by["power_up"].t_run_s == pytest.approx(0.51e-9, abs=1e-12)
    assert by["latched"].t_run_s is None
    assert by["supply_step"].f_hz == pytest.approx(3.8e9, rel=1e-6)
    assert by["supply_step"].t_run_s < 0.3e-9       # 5 % of 4 GHz holds 3.8 GHz: it runs from its first edge
    assert by["bias_off"].t_run_s == pytest.approx(1.5e-9, abs=1e-12)
    assert su.figures(cases)[1] == 1
    # fb: the power-up's first edge 0.51 ns from the start of the ramp, before the en rise at 0.6 ns:
    # the next one, 16 periods later; the bias-off run's first is its ring's first edge, 1.5 ns after
    # its en rise, and not after it: the next, 16 periods later
    assert by["power_up"].first_fb_s == pytest.approx(0.51e-9 + 16 * 250e-12 - su.T_EN_S, abs=1e-12)
    assert by["bias_off"].first_fb_s == pytest.approx(1.5e-9 + 16 * 250e-12, abs=1e-12)
    assert by["latched"].first_fb_s is None and by["latched"].en_rise_s is None
    t_fb, missing = su.fb_figure(cases)
    assert missing == [] and t_fb == max(c.first_fb_s for c in cases if c.en_rise_s is not None)
    # a bias-off run whose fb never moves: no figure, and the case named
    t_fb, missing = su.fb_figure(su.judge(edges, {**fb, "bias_off": np.array([])}, edges)[0])
    assert t_fb is None and missing == ["bias_off"]


def test_a_window_that_ends_drifting_has_no_time():
    # within 5 % of 4 GHz over the whole window, but 3 % faster over its last ns than the ns before:
    # its time would be 0.5 ns; its end is not settled, so it has none
    e = 0.5e-9 + np.r_[0, np.cumsum(np.r_[np.full(26, 250e-12), np.full(4, 1 / 4.12e9)])]      # to 7.47 ns
    case = su.measure_case("x", e, 0, 7.5e-9, 4e9)
    assert case.t_run_s == pytest.approx(0.5e-9, abs=1e-12)
    held = su.end_settled(case, e)
    assert held.t_run_s is None and "not settled" in held.note
    # 0.5 % apart is settled
    ok = 0.5e-9 + np.r_[0, np.cumsum(np.r_[np.full(26, 250e-12), np.full(4, 1 / 4.02e9)])]
    assert su.end_settled(su.measure_case("x", ok, 0, 7.5e-9, 4e9), ok).t_run_s == pytest.approx(0.5e-9, abs=1e-12)
    # a case with no time stays as it is
    none = su.Case("x", 0, 8e-9, None, 4e9, "no time: no edge in the window")
    assert su.end_settled(none, np.array([])) is none


def test_first_fb_edge_after_en_rises():
    fb = np.array([1e-9, 3e-9, 7e-9])
    ring = np.arange(1, 40) * 0.25e-9                                      # running from 0.25 ns
    assert su.the_first_fb_edge(fb, ring, 2e-9, 10e-9) == pytest.approx(1e-9)
    assert su.the_first_fb_edge(fb, ring, 3e-9, 10e-9) == pytest.approx(4e-9)  # an edge at the rise is before it
    assert su.the_first_fb_edge(fb, ring, 7.5e-9, 10e-9) is None
    assert su.the_first_fb_edge(fb, ring, 2e-9, 2.5e-9) is None              # past the window
    assert su.the_first_fb_edge(fb, np.array([6e-9]), 2e-9, 10e-9) == pytest.approx(5e-9)  # after the ring's start
    with pytest.raises(dm.MeasureError):
        su.the_first_fb_edge(fb[::-1], ring, 0, 10e-9)
    with pytest.raises(dm.MeasureError):
        su.fb_figure([su.Case("x", 0, 8e-9, 1e-9, 4e9, "")])               # no case with an en rise


def test_the_watchdog_allowance_from_the_register_file(tmp_path):
    assert su.wd_quiet_reset() == 8 and su.wd_quiet_reset() * su.REF_PERIOD_S == pytest.approx(32e-9)
    regs = tmp_path / "regs.sv"
    regs.write_text("      wd_quiet_q    <= 4'd2;\n      wd_quiet_q <= wdata_i[15:12];\n")
    assert su.wd_quiet_reset(regs) == 4                                    # below 4 acts as 4
    regs.write_text("      wd_quiet_q <= wdata_i[15:12];\n")
    with pytest.raises(su.StartupError):
        su.wd_quiet_reset(regs)
    with pytest.raises(su.StartupError):
        su.wd_quiet_reset(tmp_path / "none.sv")


def test_an_unsettled_reading_fails():
    # 4.2 GHz over the first half of the reading, 4.0 GHz over the second: 5 % apart
    a, b = su.REFERENCE_S
    first = a - 1e-9 + np.arange(int(2e-9 * 4.2e9)) / 4.2e9
    second = first[-1] + 1 / 4e9 + np.arange(int(2.5e-9 * 4e9)) / 4e9
    edges = np.r_[first, second]
    with pytest.raises(su.StartupError, match="not settled"):
        su.checked_settled(edges, a, b)
    assert su.checked_settled(edges, b - 1e-9, b + 1e-9) == pytest.approx(4e9, rel=1e-6)
    assert su.checked_settled(np.array([]), a, b) is None


def test_a_clock_that_starts_and_stops_has_no_time():
    # runs from 1 ns to 6 ns, then stops: nothing in the last ns
    case = case_of(1e-9 + 250e-12 * np.arange(20), 250e-12)
    assert case.t_run_s is None and "no time" in case.note
    # stops 0.4 ns before the window's end: still periods in the last ns, but the open one is too long
    late = case_of(1e-9 + 250e-12 * np.arange(39), 250e-12)        # last rise 10.5 ns
    assert late.t_run_s is None and "no edge" in late.note


def test_edges_at_half_a_ramping_supply():
    # the supply steps from 0.7 to 0.665 V at 5 ns: the level follows it
    t = np.arange(0, 2e-9, 1e-12)
    v = 0.665 * np.clip((t - 1e-9) / 100e-12, 0, 1)
    edges = su.clock_edges(t, v, np.full_like(t, 0.665))
    assert edges == pytest.approx([1.05e-9], abs=0.01e-12)
    assert len(su.clock_edges(t, np.zeros_like(t), np.full_like(t, 0.7))) == 0
    with pytest.raises(dm.MeasureError):
        su.clock_edges(t[::-1], v, np.full_like(t, 0.7))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_figures_pick_the_worst_and_count_misses(order):
    cases = [su.Case("a", 0, 11e-9, 1.5e-9, 4e9, ""), su.Case("b", 0, 11e-9, 10.5e-9, 4e9, ""),
             su.Case("c", 0, 11e-9, 3.0e-9, 4e9, "")]
    worst, misses = su.figures([cases[i] for i in order])
    assert worst == pytest.approx(10.5e-9) and misses == 1
    never = su.Case("d", 0, 11e-9, None, None, "")
    worst, misses = su.figures([cases[0], never, cases[2]])
    assert worst == pytest.approx(3.0e-9) and misses == 1
    assert su.figures([never, never]) == (None, 2)
    with pytest.raises(dm.MeasureError):
        su.figures([])


def test_read_wave_fails_on_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(su.StartupError, match="no waveform"):
        su.read_wave(tmp_path / "none.dat", ["v(clk_adc)"], 1e-9)
    with pytest.raises(su.StartupError, match="garbled"):
        su.read_wave(CASES / "garbled.dat", ["v(clk_adc)"], 1e-12)
    with pytest.raises(su.StartupError, match="stopped at"):
        su.read_wave(CASES / "short.dat", ["v(clk_adc)"], 11e-9)
    with pytest.raises(su.StartupError, match="lacks"):
        su.read_wave(CASES / "short.dat", ["v(vctrl)"], 5e-9)
    wave = su.read_wave(CASES / "short.dat", ["v(clk_adc)", "v(vdd_s)"], 5e-9)
    assert wave["time"][-1] == pytest.approx(5e-9) and np.all(wave["v(vdd_s)"] == 0.7)


def test_ring_and_latched_pattern_from_the_deck():
    cell, p, n = su.ring_of(su.circuit_section())
    assert cell.startswith("ring") and len(p) == len(n) >= 4
    four = su.ring_of("Xring vdd_ring 0 en vctrl rband0 rband1 p0 p1 p2 p3 n0 n1 n2 n3 ring4")
    assert four == ("ring4", ["p0", "p1", "p2", "p3"], ["n0", "n1", "n2", "n3"])
    five = su.ring_of("Xring vdd_ring 0 en vctrl rband0 rband1 p0 p1 p2 p3 p4\n+ n0 n1 n2 n3 n4 ring5")
    assert five[0] == "ring5" and five[1][-1] == "p4" and five[2][-1] == "n4"
    pattern = su.latched_pattern(*five[1:], 0.7)
    assert [pattern[f"p{i}"] for i in range(5)] == [0.7, 0.0, 0.7, 0.0, 0.7]
    assert all(pattern[f"p{i}"] == pattern[f"n{i}"] for i in range(5))
    with pytest.raises(su.StartupError):
        su.ring_of("Xring vdd 0 en vctrl p0 p2 p1 n0 n1 n2 ring3")     # phases out of order
    with pytest.raises(su.StartupError):
        su.ring_of("Xbuf vdd 0 n0 p0 clk clk_buf")                      # no ring


def test_the_circuit_is_dco_closed_and_the_deck_fills(tmp_path):
    section = su.circuit_section()
    for name in ("Xbias", "Xdet", "Xcsw", "Xring", "Xd2", "Xbuf", "Cadc"):
        assert f"\n{name} " in "\n" + section
    bad = tmp_path / "bad.sp"
    bad.write_text("* ---- the DCO\nX1 a b c\n.ic v(a)=0\n* ---- start\n")
    with pytest.raises(su.StartupError):
        su.circuit_section(bad)
    cell, p, n = su.ring_of(section)
    code = {pin: 0 for pin in su.dc.CODE_PINS}
    deck = su.fill({"@TITLE@": "t", "@HEADER@": "h", "@NETLIST@": "n", "@DCO@": section,
                    "@PARAMS@": su.params(code, 0, 0, su.EN_TIMES_S, su.T_STEP_S), "@IC@": "",
                    "@SAVE@": " ".join(su.vectors(p, n)), "@CONTROL@": su.control("x.dat", 1e-9, ["v(en)"])})
    assert "@" not in deck.replace("@...@", "") and "Xring" in deck
    with pytest.raises(su.StartupError):
        su.fill({"@TITLE@": "t"})                                       # fields left over
    with pytest.raises(su.StartupError):
        su.params(code, 0, 0, {**su.EN_TIMES_S, "t_r1": su.EN_TIMES_S["t_f1"]}, su.T_STEP_S)


def test_the_schedule_windows():
    names = [c[0] for c in su.CASES]
    assert names == ["power_up", "en_low_2ns", "en_low_8ns", "en_low_32ns", "supply_step", "latched", "bias_off"]
    for name, event, end, rise in su.CASES:
        assert end - event == pytest.approx(su.WINDOW_S[name])
        assert rise is None or event <= rise < end
    rises = {c[0]: c[3] for c in su.CASES}
    assert rises["power_up"] == su.T_EN_S and rises["bias_off"] == su.T_OFF_S
    assert rises["latched"] is None and rises["supply_step"] is None
    assert su.EN_TIMES_S["t_r3"] - su.EN_TIMES_S["t_f3"] == pytest.approx(32e-9)
    # each en-low stretch starts where the window before it ends
    assert su.EN_TIMES_S["t_f1"] == pytest.approx(su.WINDOW_S["power_up"])
    assert su.EN_TIMES_S["t_f2"] == pytest.approx(su.EN_TIMES_S["t_r1"] + su.WINDOW_S["en_low_2ns"])
    # the settled frequency at vdd: the last 2 ns before the step, T_SETTLED_S after the last en rise
    assert su.REFERENCE_S[1] == su.T_STEP_S == pytest.approx(su.EN_TIMES_S["t_r3"] + su.T_SETTLED_S)
    assert su.REFERENCE_S[1] - su.REFERENCE_S[0] == pytest.approx(2e-9)
    assert su.CHAIN_STOP_S == pytest.approx(su.T_STEP_S + su.WINDOW_S["supply_step"])


def test_the_three_decks_fill(tmp_path):
    section = su.circuit_section()
    cell, p, n = su.ring_of(section)
    code = {pin: 0 for pin in su.dc.CODE_PINS}
    runs = su.decks(code, 2, 600, cell, p, n, 0.7)
    assert list(runs) == ["chain", "latched", "bias_off"]
    base = {"@HEADER@": "h", "@NETLIST@": "n", "@DCO@": section, "@SAVE@": " ".join(su.vectors(p, n))}
    for run, (name, title, fields, stop) in runs.items():
        deck = su.fill({"@TITLE@": title, **base, **fields, "@CONTROL@": su.control("x.dat", stop, ["v(fb)"])})
        assert "Xc0 " in deck and " fb " in deck and f"tran 1p {stop:.6g} 0 {su.TMAX_S:.3g} uic" in deck
    off = runs["bias_off"][2]
    assert "sup0=0 en0=0" in off["@PARAMS@"] and f"t_en={su.T_OFF_S:.9g}" in off["@PARAMS@"]
    assert ".ic" not in off["@IC@"] and su.T_OFF_S > su.T_RAMP_S + 1e-9
    assert "sup0=0 en0=0" in runs["chain"][2]["@PARAMS@"] and ".ic" not in runs["chain"][2]["@IC@"]
    assert "v(fb)" in su.vectors(p, n)
    assert runs["bias_off"][3] == pytest.approx(su.T_OFF_S + su.WINDOW_S["bias_off"])


def test_full_swing_edges_and_the_ring_before_fb():
    t = np.arange(0, 3e-9, 1e-12)
    sup = np.full_like(t, 0.7)
    # a node hovering about half the supply (0.30 to 0.40 V) gives no edge; one full swing gives one
    hover = 0.35 + 0.05 * np.sin(2 * np.pi * 4e9 * t)
    assert len(su.swing_edges(t, hover, sup)) == 0
    assert len(su.clock_edges(t, hover, sup)) > 0            # the plain crossing would count them
    full = np.where(t < 1e-9, 0.0, np.clip((t - 1e-9) / 100e-12, 0, 1) * 0.7)
    assert su.swing_edges(t, full, sup) == pytest.approx([1.05e-9], abs=0.01e-12)
    # up to 0.5 V (0.71 of the supply) and back to 0: no full swing
    bump = np.where(t < 1e-9, 0.0, 0.5 * np.exp(-((t - 1.5e-9) / 0.2e-9) ** 2))
    assert len(su.swing_edges(t, bump, sup)) == 0
    # fb's edge before the ring's first is not counted; the next one is, from en's rise
    fb = np.array([0.626e-9, 11.0e-9, 15.0e-9])
    ring = np.array([7.46e-9, 7.71e-9])
    assert su.the_first_fb_edge(fb, ring, 0.6e-9, 20e-9) == pytest.approx(10.4e-9)
    assert su.the_first_fb_edge(fb, np.array([]), 0.6e-9, 20e-9) is None
