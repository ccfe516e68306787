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
