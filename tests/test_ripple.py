"""Short tests of the ripple bench's measurement (benches/tie.py) and its plumbing (benches/ripple.py).

The measurement: synthetic edge trains with a known time interval error (TIE) against a 250 MHz
reference and its grid of T_ref / 16, at tolerances that a factor of 2 or a swapped input cannot
meet. The plumbing: the bench's supply line, its logic settings (in the co-simulation wrapper
itself, run alone in Icarus: needs build/cosim/oscsampclk_cosim.vvp, make cosim) and the supply
check, with no transistor run."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import phase  # noqa: E402
import ripple  # noqa: E402
import tie  # noqa: E402

T_REF = 4e-9
N = 16
GRID = T_REF / N
F_RIP = 50e6
START, END = 37e-9, 77e-9          # two ripple periods, as the bench measures


def ref_train(t0=1.3e-9, count=25):
    return t0 + T_REF * np.arange(count)


def clk_train(tie_of_t, t0=1.3e-9, offset=37e-12, count=25 * N):
    ideal = t0 + offset + GRID * np.arange(count)
    return ideal + tie_of_t(ideal)


def two_tones(t):
    """10 ps peak-to-peak at 50 MHz, plus 2 ps peak-to-peak at 125 MHz."""
    return 5e-12 * np.sin(2 * math.pi * F_RIP * t + 0.3) + 1e-12 * np.sin(2 * math.pi * 125e6 * t + 1.0)


def expected_pp(tie_of_t, offset=37e-12):
    ideal = 1.3e-9 + offset + GRID * np.arange(25 * N)
    ideal = ideal[(ideal >= START) & (ideal <= END)]
    values = tie_of_t(ideal)
    return float(values.max() - values.min())


def test_known_tones():
    times, values, offset = tie.tie(clk_train(two_tones), ref_train(), N, START, END)
    assert len(times) == 160
    assert abs(np.mean(values)) < 1e-18
    assert tie.peak_to_peak(values) == pytest.approx(expected_pp(two_tones), abs=0.01e-12)
    assert 11e-12 < tie.peak_to_peak(values) < 12.1e-12          # the two tones' sum, not 10 or 20
    assert tie.tone_pp(times, values, F_RIP) == pytest.approx(10e-12, abs=0.3e-12)
    assert tie.tone_pp(times, values, 125e6) == pytest.approx(2e-12, abs=0.3e-12)
    assert offset == pytest.approx(37e-12, abs=0.5e-12)


def test_trend_is_kept_in_the_pp_and_fitted_out_of_the_tone():
    """A 1 ppm frequency error (a ramp of 40 fs over the window) plus a 20 ps ramp: the
    peak-to-peak holds the ramp, the tone does not."""
    ramp = lambda t: two_tones(t) + 20e-12 * (t - START) / (END - START)  # noqa: E731
    times, values, _ = tie.tie(clk_train(ramp), ref_train(), N, START, END)
    assert tie.peak_to_peak(values) == pytest.approx(expected_pp(ramp), abs=0.01e-12)
    assert tie.peak_to_peak(values) > 20e-12
    assert tie.tone_pp(times, values, F_RIP) == pytest.approx(10e-12, abs=0.5e-12)


def test_grid_follows_the_reference_period():
    """A reference 1000 ppm slow, the clock locked to it: no TIE beyond the tones."""
    t_ref = T_REF * (1 + 1000e-6)
    ref = 1.3e-9 + t_ref * np.arange(25)
    ideal = 1.3e-9 + 37e-12 + t_ref / N * np.arange(25 * N)
    times, values, _ = tie.tie(ideal + two_tones(ideal), ref, N, START, END)
    assert tie.peak_to_peak(values) < 12.2e-12
    # against the grid of an exact 4 ns reference the same clock ramps by 1000 ppm of 40 ns (40 ps)
    times, values, _ = tie.tie(ideal + two_tones(ideal), ref_train(), N, START, END)
    assert tie.peak_to_peak(values) > 35e-12


def test_swapped_inputs_raise():
    with pytest.raises(phase.MeasureError):
        tie.tie(ref_train(), clk_train(two_tones), N, START, END)


def test_falling_edges_give_another_offset():
    """Falling edges of a clock of steady duty carry the same modulation: the TIE can't tell them,
    the offset sits half a grid period away."""
    rising = clk_train(two_tones)
    falling = rising + GRID / 2
    _, r_values, r_off = tie.tie(rising, ref_train(), N, START, END)
    _, f_values, f_off = tie.tie(falling, ref_train(), N, START, END)
    moved = (f_off - r_off + GRID / 2) % GRID - GRID / 2
    assert abs(abs(moved) - GRID / 2) < 1e-12
    # edges found on a sampled square wave: rising and falling give offsets half a grid apart
    t = np.arange(0, 80e-9, 1e-12)
    ideal = 1.3e-9 + 37e-12 + GRID * np.arange(25 * N)
    phase_of_t = np.interp(t, ideal + two_tones(ideal), np.arange(len(ideal)))
    wave = np.where((phase_of_t % 1) < 0.5, 0.7, 0.0)
    wave[t < ideal[0]] = 0.0
    up = phase.edges(t, wave, 0.35, rising=True)
    down = phase.edges(t, wave, 0.35, rising=False)
    _, _, up_off = tie.tie(up, ref_train(), N, START, END)
    _, _, down_off = tie.tie(down, ref_train(), N, START, END)
    assert up_off == pytest.approx(37e-12, abs=1.5e-12)
    assert abs(abs((down_off - up_off + GRID / 2) % GRID - GRID / 2) - GRID / 2) < 2e-12


def test_too_few_edges_raise():
    clk = clk_train(two_tones)
    with pytest.raises(phase.MeasureError):
        tie.tie(clk[:5], ref_train(), N, clk[0], clk[4])
    with pytest.raises(phase.MeasureError):
        tie.tie(clk, ref_train()[:2], N, START, END)


def test_window_with_no_edges_raises():
    with pytest.raises(phase.MeasureError):
        tie.tie(clk_train(two_tones), ref_train(), N, 200e-9, 240e-9)


def test_edges_that_stop_short_raise():
    clk = clk_train(two_tones)
    with pytest.raises(phase.MeasureError):
        tie.tie(clk[clk < 60e-9], ref_train(), N, START, END)


@pytest.mark.parametrize("where", ["missing", "extra"])
def test_missing_or_extra_edge_raises(where):
    clk = clk_train(two_tones)
    k = int(np.searchsorted(clk, 50e-9))
    clk = np.delete(clk, k) if where == "missing" else np.sort(np.append(clk, clk[k] + GRID / 3))
    with pytest.raises(phase.MeasureError):
        tie.tie(clk, ref_train(), N, START, END)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_non_finite_times_raise(bad):
    clk = clk_train(two_tones)
    clk[200] = bad
    with pytest.raises(phase.MeasureError):
        tie.tie(clk, ref_train(), N, START, END)
    ref = ref_train()
    ref[12] = bad
    with pytest.raises(phase.MeasureError):
        tie.tie(clk_train(two_tones), ref, N, START, END)
    times, values, _ = tie.tie(clk_train(two_tones), ref_train(), N, START, END)
    values[3] = bad
    with pytest.raises(phase.MeasureError):
        tie.tone_pp(times, values, F_RIP)
    with pytest.raises(phase.MeasureError):
        tie.peak_to_peak(values)


def test_unequal_lengths_raise():
    times, values, _ = tie.tie(clk_train(two_tones), ref_train(), N, START, END)
    with pytest.raises(phase.MeasureError):
        tie.tone_pp(times, values[:-1], F_RIP)
    with pytest.raises(phase.MeasureError):
        tie.tone_pp(times[:-1], values, F_RIP)


def test_tone_needs_a_period_and_a_frequency():
    times, values, _ = tie.tie(clk_train(two_tones), ref_train(), N, START, END)
    short = times < START + 10e-9
    with pytest.raises(phase.MeasureError):
        tie.tone_pp(times[short], values[short], F_RIP)
    with pytest.raises(phase.MeasureError):
        tie.tone_pp(times, values, 0.0)
    with pytest.raises(phase.MeasureError):
        tie.tone_pp(times[:4], values[:4], F_RIP)


@pytest.mark.parametrize("offset, reduced", [(37e-12, 37e-12), (-37e-12, -37e-12), (200e-12, -50e-12),
                                             (-200e-12, 50e-12), (124e-12, 124e-12), (126e-12, -124e-12)])
def test_the_offset_is_reduced_to_half_a_grid_period_either_side(offset, reduced):
    times, values, off = tie.tie(clk_train(two_tones, offset=offset), ref_train(), N, START, END)
    assert off == pytest.approx(reduced, rel=0, abs=0.5e-12)
    assert tie.peak_to_peak(values) == pytest.approx(expected_pp(two_tones, offset), rel=0, abs=0.01e-12)


def test_the_grid_is_the_least_squares_fit_of_the_reference():
    # a reference whose period steps from 4.0 to 4.2 ns halfway: its median is not its fit. The
    # clock is an exact grid of 4.1 ns / 16 through the first reference edge in the window, so its TIE
    # is a ramp of (grid - fit / 16) a count, with the mean taken out.
    periods = [4.0e-9] * 12 + [4.2e-9] * 12
    ref = 1.3e-9 + np.concatenate([[0], np.cumsum(periods)])
    window = ref[(ref >= START) & (ref <= END)]
    k = np.arange(len(window))
    fit = np.sum((k - k.mean()) * (window - window.mean())) / np.sum((k - k.mean()) ** 2)   # by its formula
    clk = window[0] + 4.1e-9 / N * np.arange(-200, 400)
    times, values, offset = tie.tie(clk, ref, N, START, END)
    n = np.arange(len(times))
    assert times[0] == pytest.approx(window[0] - 4.1e-9 / N, rel=0, abs=1e-18)   # one edge before it
    ramp = (n - 1) * 4.1e-9 / N - n * fit / N             # each edge less its grid point
    assert np.allclose(values, ramp - ramp.mean(), rtol=0, atol=1e-16)
    # the offset: the mean less a whole number of grid periods, within half of one
    turns = (ramp.mean() - offset) / (fit / N)
    assert abs(turns - round(turns)) < 1e-6 and abs(offset) <= fit / N / 2
    assert abs(fit - 4.1e-9) > 10e-12                        # the case tells the fit from 4.1 ns


def test_an_aperiodic_reference_raises():
    ref = ref_train()
    ref[12:] += 0.5e-9                                      # one period 12.5 % long
    with pytest.raises(phase.MeasureError, match="not periodic"):
        tie.tie(clk_train(two_tones), ref, N, START, END)
    ref = ref_train()
    ref[12:] += 0.3e-9                                      # 7.5 %: within the 10 % allowed
    tie.tie(clk_train(two_tones), ref, N, START, END)


@pytest.mark.parametrize("cut", ["ref late", "ref early", "clk late"])
def test_edges_that_miss_either_end_of_the_window_raise(cut):
    ref, clk = ref_train(), clk_train(two_tones)
    if cut == "ref late":
        ref = ref[ref > 45e-9]
    elif cut == "ref early":
        ref = ref[ref < 70e-9]
    else:
        clk = clk[clk > 40e-9]
    with pytest.raises(phase.MeasureError, match="reach"):
        tie.tie(clk, ref, N, START, END)


def test_output_intervals_from_half_to_one_and_a_half_grid_periods_pass():
    # every other edge 0.2 grid periods late: intervals of 1.2 and 0.8 grid periods
    clk = clk_train(lambda t: 0.2 * GRID * (np.arange(len(t)) % 2))
    tie.tie(clk, ref_train(), N, START, END)
    # 0.45 late: intervals of 1.45 and 0.55, still one edge a grid period
    clk = clk_train(lambda t: 0.45 * GRID * (np.arange(len(t)) % 2))
    tie.tie(clk, ref_train(), N, START, END)
    # 0.55 late: 1.55 and 0.45
    clk = clk_train(lambda t: 0.55 * GRID * (np.arange(len(t)) % 2))
    with pytest.raises(phase.MeasureError, match="interval"):
        tie.tie(clk, ref_train(), N, START, END)


def test_the_window_holds_8_output_edges_and_3_reference_edges_at_least():
    # ratio 2: a grid of 2 ns. [ref[9], ref[9] + 14 ns] holds 8 output edges (both ends included)
    # and 4 reference edges; 12 ns holds 7 output edges
    ref = ref_train()
    clk = ref[0] + 2e-9 * np.arange(48)
    times, _, _ = tie.tie(clk, ref, 2, ref[9], ref[9] + 14e-9)
    assert len(times) == 8
    with pytest.raises(phase.MeasureError, match="7 output edges"):
        tie.tie(clk, ref, 2, ref[9], ref[9] + 12e-9)
    # ratio 16: [ref[9], ref[11]] holds 3 reference edges (both ends); [ref[9], ref[10]] holds 2
    clk = clk_train(lambda t: 0 * t, offset=0.0)
    times, _, _ = tie.tie(clk, ref, N, ref[9], ref[11])
    assert len(times) == 2 * N + 1
    with pytest.raises(phase.MeasureError, match="2 reference edges"):
        tie.tie(clk, ref, N, ref[9], ref[10])


@pytest.mark.parametrize("ratio, start, end", [(0, START, END), (-16, START, END), (N, END, START), (N, START, START)])
def test_a_non_positive_ratio_or_an_empty_window_raises(ratio, start, end):
    with pytest.raises(phase.MeasureError, match="positive ratio"):
        tie.tie(clk_train(two_tones), ref_train(), ratio, start, end)


def test_the_tone_needs_one_whole_period_and_samples_under_half_its_period_apart():
    t = np.arange(0, 18e-9, 0.25e-9)                         # 0.9 periods of 50 MHz
    v = 5e-12 * np.sin(2 * math.pi * F_RIP * t)
    with pytest.raises(phase.MeasureError, match="one at least"):
        tie.tone_pp(t, v, F_RIP)
    t = np.arange(0, 22e-9, 0.25e-9)                         # 1.1 periods: 10 ps peak-to-peak
    assert tie.tone_pp(t, 5e-12 * np.sin(2 * math.pi * F_RIP * t + 0.7), F_RIP) == pytest.approx(10e-12, rel=1e-6, abs=0)
    t = np.arange(0, 200e-9, 12e-9)                          # 0.6 periods apart
    with pytest.raises(phase.MeasureError, match="too far apart"):
        tie.tone_pp(t, 5e-12 * np.sin(2 * math.pi * F_RIP * t), F_RIP)
    t = np.arange(0, 200e-9, 9e-9)                           # 0.45 periods apart
    assert tie.tone_pp(t, 5e-12 * np.sin(2 * math.pi * F_RIP * t), F_RIP) == pytest.approx(10e-12, rel=1e-6, abs=0)
    t = np.linspace(0, 40e-9, 7)                             # 7 samples, 0.33 periods apart
    with pytest.raises(phase.MeasureError, match="7 samples"):
        tie.tone_pp(t, np.sin(2 * math.pi * F_RIP * t), F_RIP)


def test_a_peak_to_peak_needs_two_values():
    assert tie.peak_to_peak([3e-12, -1e-12]) == 4e-12
    with pytest.raises(phase.MeasureError):
        tie.peak_to_peak([3e-12])


# ---- the bench's plumbing ----

def test_supply_line_carries_the_ripple_and_the_loop_decks_do_not():
    assert ripple.SUPPLY_RIPPLE == "Vdd vdd 0 sin({vdd} 0.005 5e+07 0 0 0)"
    assert loop.SUPPLY == "Vdd vdd 0 {vdd}"


def test_logic_starts_at_the_tracking_gains():
    assert ripple.LOGIC["kp0"] == loop.LOGIC["kp1"] and ripple.LOGIC["ki0"] == loop.LOGIC["ki1"]
    assert {k: v for k, v in ripple.LOGIC.items() if k not in ("kp0", "ki0")} == \
           {k: v for k, v in loop.LOGIC.items() if k not in ("kp0", "ki0")}


def test_cosim_takes_the_ripple_settings():
    vvp = ROOT / "build/cosim/oscsampclk_cosim.vvp"
    if not vvp.exists():
        pytest.fail(f"{vvp} is missing: make cosim builds it")
    args = ripple.LOGIC | {"band": 2, "fine": 100, "rband": loop.RBAND, "lp": 0}
    done = subprocess.run(["vvp", "-n", str(vvp), *[f"+{k}={v}" for k, v in args.items()]],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_ripple_deck_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.sp")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if not (ROOT / "build/cosim/oscsampclk_cosim.vvp").exists():
        pytest.fail("build/cosim/oscsampclk_cosim.vvp is missing: make cosim builds it")
    start = loop.start_state(0.3, 0.1)
    plain = loop.loop_deck(2, 300, start, 4, 0.0, 1, 1e-8, "x")
    rippled = loop.loop_deck(2, 300, start, 4, 0.0, 1, 1e-8, "x", logic=ripple.LOGIC, supply=ripple.SUPPLY_RIPPLE,
                             more_probes=["v(vdd)"])
    assert "\nVdd vdd 0 {vdd}\n" in plain and "sin(" not in plain
    assert f"\n{ripple.SUPPLY_RIPPLE}\n" in rippled and "\nVdd vdd 0 {vdd}\n" not in rippled
    assert rippled.count("\nVdd ") == 1
    assert '"+kp0=0"' in rippled and '"+ki0=4"' in rippled and '"+kp0=14"' in plain
    # the reference and the code drivers stay at the clean level
    assert "Vref ref_src 0 pwl(" in rippled and "{vdd}" in rippled.split("Vref ref_src 0 pwl(")[1][:400]
    assert "out_high=0.7000" in rippled
    assert "wrdata @DATA@" in rippled and "v(vdd)" in rippled.split(".save", 1)[1].split("\n", 1)[0]


def test_supply_check():
    t = np.arange(0, 80e-9, 3e-12)
    good = 0.7 + 5e-3 * np.sin(2 * math.pi * F_RIP * t)
    assert ripple.check_supply(t, good, 0.7, START, END) == pytest.approx(5e-3, rel=1e-3)
    for wrong in (0.7 + 5e-3 * np.sin(2 * math.pi * 25e6 * t),      # another frequency
                  0.7 + 10e-3 * np.sin(2 * math.pi * F_RIP * t),    # twice the amplitude
                  np.full_like(t, 0.7),                            # no ripple
                  0.72 + 5e-3 * np.sin(2 * math.pi * F_RIP * t)):  # another mean
        with pytest.raises(loop.BenchError):
            ripple.check_supply(t, wrong, 0.7, START, END)


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(loop.BenchError):
        ripple.main()
    assert os.environ.get("SIGNOFF_VDD") is None


# ---- the sweep's overrides (make ripple-sweep: OSC_RIPPLE_HZ, OSC_RIPPLE_LP) ----

def test_unset_overrides_leave_the_row():
    assert ripple.ripple_setting({}) == (50e6, 0)
    assert ripple.RIPPLE_HZ == 50e6 and ripple.LP == 0
    # the row's windows to the bit: one period and two, as the bench had them written
    assert ripple.SETTLE_S == 1 / 50e6 and ripple.MEASURE_S == 2 / 50e6


@pytest.mark.parametrize("hz, lp, expect", [("10e6", "0", (10e6, 0)), ("2e8", "1", (200e6, 1)),
                                            ("50000000", " 1", (50e6, 1)), ("250e6", None, (250e6, 0))])
def test_overrides_are_read(hz, lp, expect):
    environ = {"OSC_RIPPLE_HZ": hz} | ({} if lp is None else {"OSC_RIPPLE_LP": lp})
    assert ripple.ripple_setting(environ) == expect


@pytest.mark.parametrize("environ", [{"OSC_RIPPLE_HZ": "fifty"}, {"OSC_RIPPLE_HZ": "5e6"}, {"OSC_RIPPLE_HZ": "300e6"},
                                     {"OSC_RIPPLE_HZ": "nan"}, {"OSC_RIPPLE_HZ": ""}, {"OSC_RIPPLE_LP": "2"},
                                     {"OSC_RIPPLE_LP": "low"}, {"OSC_RIPPLE_LP": ""}, {"OSC_RIPPLE_LP": "-1"}])
def test_bad_overrides_raise(environ):
    with pytest.raises(ripple.SettingError):
        ripple.ripple_setting(environ)


@pytest.mark.parametrize("hz, settle_ns, measure_ns, periods", [(10e6, 20, 200, 2), (50e6, 20, 40, 2),
                                                                (200e6, 20, 40, 8), (30e6, 20, 200 / 3, 2),
                                                                (12.5e6, 20, 160, 2)])
def test_windows(hz, settle_ns, measure_ns, periods):
    settle, measure = ripple.windows(hz)
    assert settle == pytest.approx(settle_ns * 1e-9, rel=1e-12, abs=0)
    assert measure == pytest.approx(measure_ns * 1e-9, rel=1e-12, abs=0)
    assert measure * hz == pytest.approx(periods, rel=1e-12)      # whole periods of the ripple


def _import_ripple(environ):
    """benches/ripple.py imported in a fresh interpreter with environ added: its settings, or its exit."""
    code = ("import sys; sys.path.insert(0, 'benches'); import ripple; "
            "print(repr((ripple.RIPPLE_HZ, ripple.LP, ripple.SETTLE_S, ripple.MEASURE_S, ripple.SUPPLY_RIPPLE)))")
    env = {k: v for k, v in os.environ.items() if not k.startswith("OSC_RIPPLE_")} | environ
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True)


def test_the_bench_takes_its_overrides_at_import():
    done = _import_ripple({"OSC_RIPPLE_HZ": "10e6", "OSC_RIPPLE_LP": "1"})
    assert done.returncode == 0, done.stderr
    hz, lp, settle, measure, supply = eval(done.stdout)
    assert (hz, lp) == (10e6, 1)
    assert settle == pytest.approx(20e-9) and measure == pytest.approx(200e-9)
    assert supply == "Vdd vdd 0 sin({vdd} 0.005 1e+07 0 0 0)"
    done = _import_ripple({"OSC_RIPPLE_HZ": "1e9"})
    assert done.returncode != 0 and "OSC_RIPPLE_HZ" in done.stderr


def _deck_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.sp")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_loop_deck_drives_the_mode_asked_for(tmp_path, monkeypatch):
    _deck_env(monkeypatch, tmp_path)
    if not (ROOT / "build/cosim/oscsampclk_cosim.vvp").exists():
        pytest.fail("build/cosim/oscsampclk_cosim.vvp is missing: make cosim builds it")
    start = loop.start_state(0.3, 0.1)
    plain = loop.loop_deck(2, 300, start, 4, 0.0, 1, 1e-8, "x")
    low_power = loop.loop_deck(2, 300, start, 4, 0.0, 1, 1e-8, "x", lp=1)
    assert '"+lp=0"' in plain and '"+lp=1"' not in plain
    assert '"+lp=1"' in low_power and '"+lp=0"' not in low_power
    assert plain.replace('"+lp=0"', '"+lp=1"') == low_power           # nothing else differs
    with pytest.raises(loop.BenchError):
        loop.loop_deck(2, 300, start, 4, 0.0, 1, 1e-8, "x", lp=2)


class _Deck(Exception):
    pass


def _preset_deck(monkeypatch, lp):
    def capture(deck, name, stop_s):
        raise _Deck((deck, name, stop_s))
    monkeypatch.setattr(loop, "run_ngspice", capture)
    with pytest.raises(_Deck) as caught:
        loop.calibrate_run(2, 256, "preset_x", lp=lp)
    return caught.value.args[0]


def test_preset_runs_in_the_low_power_mode(tmp_path, monkeypatch):
    _deck_env(monkeypatch, tmp_path)
    deck0, _, stop0 = _preset_deck(monkeypatch, 0)
    deck1, _, stop1 = _preset_deck(monkeypatch, 1)
    assert "\nVlp_drv lp_drv 0 {0}\n" in deck0 and "\nVlp_drv lp_drv 0 {vdd}\n" in deck1
    assert stop0 == loop.T_CAL_S == 14e-9 and stop1 == loop.T_CAL_LP1_S == 24e-9
    assert ".tran 1p 1.4e-08 0 3e-12 uic" in deck0 and ".tran 1p 2.4e-08 0 3e-12 uic" in deck1
    assert deck0.splitlines()[0] == "* oscsampclk preset run preset_x: band 2 fine 256"   # as before
    with pytest.raises(loop.BenchError):
        loop.run_length(2)


def test_calibrate_passes_the_mode_and_names_its_runs(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    calls = []

    def fake(band, fine, name, start=None, lp=0):
        calls.append((name, lp))
        # 4 GHz between the two codes: 250 ps at fine 600 (the period linear in the code)
        period = 250e-12 + (fine - 600) * 0.044e-12
        return {"f": 1 / period, "vctrl": 0.36, "vs": 0.13, "fb": []}
    monkeypatch.setattr(loop, "calibrate_run", fake)
    band, fine, *_ = loop.calibrate(1)
    assert calls == [("preset_lp1_b2_f256", 1), ("preset_lp1_b2_f768", 1)]
    assert band == 2 and fine == round(600 + loop.PROP_LSB / 2)
    calls.clear()
    loop.calibrate()
    assert calls == [("preset_b2_f256", 0), ("preset_b2_f768", 0)]


# ---- the preset's check run (ripple.refine_preset), with a stand-in for the transistor run ----

SLOPE = 0.052703e-12                 # s a fine LSB (ss -40 C: 239.765 ps at 256, 266.749 ps at 768)


def check_run(f_hz, seen=None):
    def run(band, fine, name, start, lp=0):
        if seen is not None:
            seen.append((band, fine, name, start, lp))
        return {"f": f_hz, "vctrl": 0.3997, "vs": 0.0987, "fb": []}
    return run


def test_refine_known_answer_moves_a_slow_preset_down():
    # 3.997845 GHz at 453: the code for 4 GHz is 453 - 2.558 = 450.44, and with half the prop unit
    # (0.4125 LSB) 450.85 -> 451
    seen = []
    fine, vctrl, vs, moved = ripple.refine_preset(1, 453, 0.3999, 0.0987, SLOPE, run=check_run(3.997845e9, seen))
    assert (fine, moved) == (451, -2)
    assert (vctrl, vs) == (0.3997, 0.0987)
    assert seen == [(1, 453, "preset_b1_f453_check", (0.3999, 0.0987), 0)]


def test_refine_moves_a_fast_preset_up_and_keeps_a_right_one():
    fine, _, _, moved = ripple.refine_preset(1, 453, 0.4, 0.1, SLOPE, run=check_run(4.0042e9))
    assert (fine, moved) == (458, 5)           # 453 + 4.98 + 0.41 = 458.39 -> 458
    fine, _, _, moved = ripple.refine_preset(1, 453, 0.4, 0.1, SLOPE, run=check_run(4.0e9))
    assert (fine, moved) == (453, 0)


def test_refine_names_the_low_power_run():
    seen = []
    ripple.refine_preset(2, 557, 0.37, 0.16, SLOPE, lp=1, run=check_run(4.0e9, seen))
    assert seen[0][2] == "preset_lp1_b2_f557_check" and seen[0][4] == 1


@pytest.mark.parametrize("f_hz, slope", [(float("nan"), SLOPE), (0.0, SLOPE), (4e9, 0.0), (4e9, -SLOPE)])
def test_refine_garbled_run_raises(f_hz, slope):
    with pytest.raises(loop.BenchError):
        ripple.refine_preset(1, 453, 0.4, 0.1, slope, run=check_run(f_hz))


def test_refine_far_move_raises():
    # 2 % slow at 453 is about 190 LSB: not a residual, a preset that calibrate did not find
    with pytest.raises(loop.BenchError, match="over 16"):
        ripple.refine_preset(1, 453, 0.4, 0.1, SLOPE, run=check_run(3.92e9))
