"""Tests of the offset bench's search and statistics (benches/offset.py), without ngspice."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset  # noqa: E402


def run_bisection(search, threshold, skew=0.0):
    """Drive a Bisection with the decision x > threshold; the measured value is x + skew."""
    while not search.done:
        x = search.point()
        search.record(x, x > threshold, x + skew)
    return search


def test_bisection_finds_a_known_point_within_its_resolution():
    for threshold in (3.37, -5.01, 0.0):
        search = run_bisection(offset.Bisection(-8.0, 8.0, 0.125), threshold, skew=13.0)
        assert search.hi - search.lo <= 0.125 + 1e-12
        assert abs(search.at() - (threshold + 13.0)) <= 0.0625 + 1e-9
        assert abs(search.source_at() - threshold) <= 0.0625 + 1e-9
        assert search.tests <= 9


def test_bisection_leaves_a_bracket_that_misses_the_point():
    # the point lies above the assumed bracket, then below it: the search moves out by itself
    for threshold in (11.3, -19.6):
        search = run_bisection(offset.Bisection(-8.0, 8.0, 0.125, max_tests=30), threshold)
        assert abs(search.at() - threshold) <= 0.0625 + 1e-9


def test_bisection_that_does_not_converge_fails():
    # a decision that never turns (always False) runs out of tests
    search = offset.Bisection(-8.0, 8.0, 0.125, max_tests=12)
    with pytest.raises(offset.NotConverged):
        while not search.done:
            search.record(search.point(), False, 0.0)
    # and the result of a search that stopped early is refused
    open_search = offset.Bisection(-8.0, 8.0, 0.125)
    open_search.record(0.0, True, 0.0)
    with pytest.raises(offset.NotConverged):
        open_search.at()


def test_bisection_refuses_a_measure_that_is_not_a_number():
    search = offset.Bisection(-8.0, 8.0, 0.125)
    with pytest.raises(offset.BenchError):
        search.record(0.0, True, float("nan"))


class Latch:
    """A detector with hysteresis: from sgn = 0 it needs delay > up, from sgn = 1 delay < dn to flip."""

    def __init__(self, up, dn, skew):
        self.up, self.dn, self.skew, self.sgn = up, dn, skew, False

    def cycles(self, delays):
        out = []
        for delay in delays:
            pin = delay + self.skew
            if self.sgn and pin < self.dn:
                self.sgn = False
            elif not self.sgn and pin > self.up:
                self.sgn = True
            out.append((self.sgn, pin, None))
        return out


def search_latch(latch):
    s = offset.SeedSearch("t", np.zeros(3), (-24.0, 24.0), (-24.0, 24.0))
    while not s.done:
        s.record(latch.cycles(s.block().delays))
    return s.result()


def test_seed_search_gives_offset_and_window_with_their_signs():
    # up 6.4, dn 4.3: offset +5.35, window 1.05; and the mirror case gives the opposite sign
    result = search_latch(Latch(up=6.4, dn=4.3, skew=13.0))
    assert abs(result["offset_ps"] - 5.35) <= 0.07
    assert abs(result["window_ps"] - 1.05) <= 0.07
    mirror = search_latch(Latch(up=-4.3, dn=-6.4, skew=-2.0))
    assert abs(mirror["offset_ps"] + 5.35) <= 0.07
    assert abs(mirror["window_ps"] - 1.05) <= 0.07


def test_seed_search_refuses_a_preset_that_did_not_set_the_latch():
    s = offset.SeedSearch("t", np.zeros(3), (-8.0, 8.0), (-8.0, 8.0))
    block = s.block()
    cycles = [(True, 0.0, None), (True, 0.0, None), (True, 0.0, None), (False, 0.0, None)]  # first preset should give 0
    assert len(block.delays) == 4
    with pytest.raises(offset.BenchError):
        s.record(cycles)


def test_offset_stats_exact_three_sigma():
    # offsets 4 +- 1 alternating (30 values): sample sigma sqrt(30/29), 3 sigma 3 sqrt(30/29)
    values = np.array([3.0, 5.0] * 15)
    mean, sigma, three = offset.offset_stats(values)
    assert mean == pytest.approx(4.0, abs=1e-12)
    assert three == pytest.approx(3 * np.sqrt(30 / 29), abs=1e-9)
    # twice the spread gives twice the figure: a factor of 2 is caught
    _, _, three2 = offset.offset_stats(4.0 + 2 * (values - 4.0))
    assert three2 == pytest.approx(2 * three, abs=1e-9)
    assert abs(three2 - three) > 1.0


def test_offset_stats_refuses_garbled_input():
    for bad in ([], [1.0], [1.0, float("nan"), 2.0], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(offset.BenchError):
            offset.offset_stats(bad)


def test_draws_have_the_stated_sigma_and_repeat():
    a = offset.draws(7, 4000)
    assert np.array_equal(a, offset.draws(7, 4000))
    assert not np.array_equal(a, offset.draws(8, 4000))
    # 15 mV within 5 % (a factor of 2, 7.5 or 30 mV, is far outside)
    assert abs(np.std(a) - 0.015) <= 0.00075
    assert abs(np.mean(a)) <= 0.001


def test_device_names_of_the_detector_only():
    netlist = """* x
.subckt other a b
Nx1 a b 0 0 nmos_rvt l=20n nfin=1
.ends
.subckt bbpfd vdd vss ref fb sgn sgnb
Np_xa xa ref vdd vdd pmos_rvt l=20n nfin=2
Cw_xa xa vss {cwire}
Nn_xa xa rst vss vss nmos_rvt l=20n nfin=2
.ends bbpfd
"""
    assert offset.device_names(netlist) == ["Np_xa", "Nn_xa"]
    with pytest.raises(offset.BenchError):
        offset.device_names(netlist.replace("bbpfd", "pfd"))


def test_read_cycles_reads_a_run_and_refuses_a_short_or_garbled_one():
    block = offset.Block("seed3", np.array([0.01, -0.02]), [-30.0, 2.0])
    vdd = 0.7
    values = {"seed3_end": offset.stop_of(2),
              "seed3_s0": 0.0, "seed3_r0": 1.0e-9, "seed3_f0": 0.97e-9,
              "seed3_s1": 0.7, "seed3_r1": 2.0e-9, "seed3_f1": 2.003e-9,
              "seed3_v0": 0.01, "seed3_v1": -0.02}
    cycles = offset.read_cycles(values, [block], ["Na", "Nb"], vdd, check=True)["seed3"]
    assert [c[0] for c in cycles] == [False, True]
    assert cycles[0][1] == pytest.approx(-30.0, abs=1e-6)
    assert cycles[1][1] == pytest.approx(3.0, abs=1e-6)
    for change in ({"seed3_end": offset.stop_of(2) * 0.9}, {"seed3_s1": 0.35}, {"seed3_v1": 0.02}):
        with pytest.raises(offset.BenchError):
            offset.read_cycles(values | change, [block], ["Na", "Nb"], vdd, check=True)
    missing = dict(values)
    del missing["seed3_f1"]
    with pytest.raises(offset.BenchError):
        offset.read_cycles(missing, [block], ["Na", "Nb"], vdd)


# Known answers counted by hand: the tests a search takes, the deck's times, and each check's limit.

def test_bisection_takes_exactly_the_tests_it_needs():
    # [-8, 8] to 0.125 ps: 128 = 2^7 widths, so 7 tests when both ends have moved (a point
    # inside), and the resolution is the bracket it stops at, not twice it
    search = run_bisection(offset.Bisection(-8.0, 8.0, 0.125), 3.37)
    assert search.tests == 7 and search.hi - search.lo == pytest.approx(0.125, abs=1e-12)
    assert search.lo < 3.37 < search.hi
    run_bisection(offset.Bisection(-8.0, 8.0, 0.125, max_tests=7), 3.37)
    with pytest.raises(offset.NotConverged):
        run_bisection(offset.Bisection(-8.0, 8.0, 0.125, max_tests=6), 3.37)


def test_bisection_tests_an_end_it_only_assumed():
    # the point just above the assumed lower end: every test decides True, so lo is never tested
    # by bisection, and is tested at the end (the 8th test), which moves nothing here
    search = run_bisection(offset.Bisection(-8.0, 8.0, 0.125), -7.95)
    assert search.tests == 8 and (search.lo, search.hi) == (-8.0, -7.875)
    # below the assumed lower end: 7 tests to [-8, -7.875], the 8th at -8 decides True, so the
    # bracket moves out by its first width to [-24, -8], and 7 more reach [-8.125, -8]: 15 tests
    search = run_bisection(offset.Bisection(-8.0, 8.0, 0.125, max_tests=30), -8.05)
    assert search.tests == 15 and (search.lo, search.hi) == (-8.125, -8.0)
    # above the assumed upper end, the same
    search = run_bisection(offset.Bisection(-8.0, 8.0, 0.125, max_tests=30), 8.05)
    assert search.lo < 8.05 < search.hi


def test_bisection_result_is_the_mean_of_the_values_at_both_ends():
    search = offset.Bisection(-8.0, 8.0, 0.125)
    while not search.done:
        x = search.point()
        search.record(x, x > 1.0, 100 * x)                   # a value far from the source delay
    assert search.at() == pytest.approx(50 * (search.lo + search.hi), rel=1e-12)
    assert search.source_at() == pytest.approx((search.lo + search.hi) / 2, rel=1e-12)
    assert search.lo_value == pytest.approx(100 * search.lo) and search.hi_value == pytest.approx(100 * search.hi)


def test_offset_stats_needs_two_values():
    mean, sigma, three = offset.offset_stats([1.0, 3.0])
    assert (mean, sigma, three) == (2.0, pytest.approx(2 ** 0.5), pytest.approx(3 * 2 ** 0.5))


def test_device_names_take_the_named_subcircuit_not_one_whose_name_starts_so():
    netlist = """.subckt bbpfd_drv a b
Nd1 a b 0 0 nmos_rvt l=20n nfin=1
.ends
.subckt bbpfd vdd vss ref fb sgn sgnb
Nn1 a b 0 0 nmos_rvt l=20n nfin=1
.ends
"""
    assert offset.device_names(netlist) == ["Nn1"]


def pwl_points(text):
    values = [float(x) for x in text.split()]
    return list(zip(values[0::2], values[1::2]))


def test_train_edges_by_hand():
    # cycle k: ref rises at 0.5 + k ns, fb at that plus its delay; both fall half a cycle later
    ref, fb = offset.train([-30.0, 2.5], 0.7)
    r, f = pwl_points(ref), pwl_points(fb)
    assert r[1:5] == [(0.5e-9, 0), (0.53e-9, 0.7), (1.0e-9, 0.7), (1.03e-9, 0)]
    assert [p[0] for p in r[5:9]] == pytest.approx([1.5e-9, 1.53e-9, 2.0e-9, 2.03e-9], rel=1e-9, abs=0)
    assert [p[0] for p in f[1:5]] == pytest.approx([0.47e-9, 0.50e-9, 0.97e-9, 1.0e-9], rel=1e-9, abs=0)
    assert [p[0] for p in f[5:9]] == pytest.approx([1.5025e-9, 1.5325e-9, 2.0025e-9, 2.0325e-9], rel=1e-9, abs=0)
    assert offset.stop_of(2) == pytest.approx(2.5e-9, rel=1e-12, abs=0)


def test_control_lines_by_hand():
    block = offset.Block("seed4", np.array([0.012, -0.003]), [-30.0, 2.0], crossings=(1,))
    lines = offset.control_lines([block], ["Np_a", "Nn_b"], 0.7)
    assert "alter @n.xdut.np_a[delvtrand]=1.200000e-02" in lines
    assert "alter @n.xdut.nn_b[delvtrand]=-3.000000e-03" in lines
    assert any(l.startswith("tran 1p 2.500000e-09 ") for l in lines)
    assert "meas tran seed4_s1 find v(sgn) at=2.000000e-09" in lines            # 0.5 ns after the edge
    assert "meas tran seed4_r1 when v(ref)=0.35000 rise=1 from=1.300000e-09" in lines
    assert "meas tran seed4_f0 when v(fb)=0.35000 rise=1 from=3.000000e-10" in lines
    assert not any(l.startswith("meas tran seed4_g0 ") for l in lines)
    assert "meas tran seed4_g1 when v(sgn)=0.35000 cross=1 from=1.300000e-09 to=2.000000e-09" in lines


def test_parse_values_takes_numbers_only():
    text = "seed1_end = 2.500000e-09\nseed1_s0 = 7.0e-01\nnote = failed\nseed1_r0 = .5\n  x = -3\n"
    assert offset.parse_values(text) == {"seed1_end": 2.5e-9, "seed1_s0": 0.7, "seed1_r0": 0.5, "x": -3.0}


@pytest.mark.parametrize("sgn, level", [(0.05, False), (0.65, True), (0.1, None), (0.6, None)])
def test_read_cycles_takes_sgn_within_a_tenth_of_the_supply_of_a_level(sgn, level):
    block = offset.Block("b", np.zeros(1), [0.0])
    values = {"b_end": offset.stop_of(1), "b_s0": sgn, "b_r0": 1.0e-9, "b_f0": 1.001e-9}
    if level is None:
        with pytest.raises(offset.BenchError, match="not a logic level"):
            offset.read_cycles(values, [block], ["Na"], 0.7)
    else:
        assert offset.read_cycles(values, [block], ["Na"], 0.7)["b"][0][0] is level


@pytest.mark.parametrize("fb_first", [False, True])
def test_the_time_to_decision_runs_from_the_later_pin_edge(fb_first):
    block = offset.Block("b", np.zeros(1), [0.0], crossings=(0,))
    early, late = 1.0e-9, 1.004e-9
    ref, fb = (late, early) if fb_first else (early, late)
    values = {"b_end": offset.stop_of(1), "b_s0": 0.7, "b_r0": ref, "b_f0": fb, "b_g0": 1.030e-9}
    sgn, pin, crossing = offset.read_cycles(values, [block], ["Na"], 0.7)["b"][0]
    assert crossing == pytest.approx(26.0, abs=1e-6)
    assert pin == pytest.approx(-4.0 if fb_first else 4.0, abs=1e-6)
    del values["b_g0"]
    with pytest.raises(offset.BenchError, match="b_g0"):
        offset.read_cycles(values, [block], ["Na"], 0.7)


def test_read_cycles_checks_each_offset_it_set():
    block = offset.Block("b", np.array([0.0123456]), [0.0])
    values = {"b_end": offset.stop_of(1), "b_s0": 0.7, "b_r0": 1e-9, "b_f0": 1e-9, "b_v0": 0.0123456}
    offset.read_cycles(values, [block], ["Na"], 0.7, check=True)
    with pytest.raises(offset.BenchError, match="delvtrand"):
        offset.read_cycles(values | {"b_v0": 0.0123556}, [block], ["Na"], 0.7, check=True)   # 10 uV off


def test_seed_search_presets_fb_early_for_up_and_late_for_dn():
    s = offset.SeedSearch("t", np.zeros(3), (-8.0, 8.0), (2.0, 6.0))
    block = s.block()
    assert block.delays == [0.0 - 30.0, 0.0, 4.0 + 30.0, 4.0]


def test_search_all_stops_searches_that_never_end(monkeypatch):
    class Never:
        label, done = "n", False

        def block(self):
            return offset.Block("n", np.zeros(1), [0.0])

        def record(self, cycles):
            pass

    calls = []

    def run_blocks(name, blocks, *args, **kwargs):
        calls.append(name)
        if len(calls) > 10 * offset.MAX_TESTS:               # the test's own stop, far past the bench's
            raise RuntimeError("search_all ran on")
        return {b.label: [] for b in blocks}

    monkeypatch.setattr(offset, "run_blocks", run_blocks)
    with pytest.raises(offset.NotConverged, match="still open"):
        offset.search_all([Never()], ["Na"], 0.7, "x")
    assert len(calls) == 2 * offset.MAX_TESTS
