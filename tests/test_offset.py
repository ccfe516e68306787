"""Tests of the offset bench's search and statistics (benches/offset.py), without ngspice: the
bisection, the seed searches, the statistics, the deck's lines and the reading of a run on inputs
made here, the seeds, the sigma and the first draws typed in, and run_blocks with ngspice replaced
by a stand-in that prints a hand-written run (a placeholder left in the deck, a failed run)."""

import sys
from pathlib import Path
from types import SimpleNamespace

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


def test_a_seed_search_stops_at_the_seeds_resolution():
    # the bench's seed bracket, +-4 ps about the seed-free points 6.0 (up) and 4.0 (dn), at 0.5 ps:
    # 8 / 0.5 = 2^4 widths, so 4 tests a side; up 6.4 lies in [6.0, 6.5] and dn 4.3 in [4.0, 4.5],
    # so the points read 6.25 and 4.25 (pins 13 ps later), offset 5.25 + 13 and window 1.0
    assert offset.SEED_RESOLUTION_PS == 0.5 and offset.NOMINAL_RESOLUTION_PS == 0.25
    latch = Latch(up=19.4, dn=17.3, skew=13.0)
    s = offset.SeedSearch("t", np.zeros(3), (2.0, 10.0), (0.0, 8.0), offset.SEED_RESOLUTION_PS)
    runs = 0
    while not s.done:
        s.record(latch.cycles(s.block().delays))
        runs += 1
    result = s.result()
    assert runs == 4 and result["tests"] == 8
    assert result["up_ps"] == pytest.approx(19.25, abs=1e-9) and result["dn_ps"] == pytest.approx(17.25, abs=1e-9)
    assert result["offset_ps"] == pytest.approx(18.25, abs=1e-9) and result["window_ps"] == pytest.approx(1.0, abs=1e-9)
    # the default (the seed-free search's) resolution takes one test more a side
    fine = offset.SeedSearch("t", np.zeros(3), (2.0, 10.0), (0.0, 8.0))
    while not fine.done:
        fine.record(latch.cycles(fine.block().delays))
    assert fine.result()["tests"] == 10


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
    # a transient stops at the end of ref's fall in its last cycle: 0.5 + 1 + 0.5 + 0.03 ns
    assert offset.stop_of(2) == pytest.approx(2.03e-9, rel=1e-12, abs=0)
    assert offset.stop_of(4) == pytest.approx(4.03e-9, rel=1e-12, abs=0)
    assert offset.stop_of(2) > r[8][0] - 1e-18       # the last cycle's read and its ref fall lie inside


def test_control_lines_by_hand():
    block = offset.Block("seed4", np.array([0.012, -0.003]), [-30.0, 2.0], crossings=(1,))
    lines = offset.control_lines([block], ["Np_a", "Nn_b"], 0.7)
    assert "alter @n.xdut.np_a[delvtrand]=1.200000e-02" in lines
    assert "alter @n.xdut.nn_b[delvtrand]=-3.000000e-03" in lines
    assert any(l.startswith("tran 1p 2.030000e-09 ") for l in lines)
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


# ---- known answers typed in here, on inputs made in the tests ----

def test_the_specification_s_samples_and_sigma_typed_in():
    assert offset.SEEDS == tuple(k for k in range(1, 31)) and len(offset.SEEDS) == 30
    assert offset.SEEDS[0] == 1 and offset.SEEDS[-1] == 30
    assert offset.SIGMA_VT_V == 0.015


def test_draws_are_numpy_s_default_generator_at_the_seed():
    # the first draws of default_rng(1) and default_rng(30) at 15 mV (numpy 2.4.6, typed in), and
    # the same from the generator made here
    assert offset.draws(1, 4).tolist() == pytest.approx(
        [0.00518376288097179, 0.012324272152517374, 0.004956556142750807, -0.019547358474065413], rel=1e-12)
    assert offset.draws(30, 2).tolist() == pytest.approx([0.023619617147521952, 0.011149250800542286], rel=1e-12)
    assert np.array_equal(offset.draws(17, 5), np.random.default_rng(17).normal(0.0, 0.015, 5))
    assert offset.draws(1, 2, sigma_v=0.030).tolist() == pytest.approx([0.01036752576194358, 0.024648544305034748], rel=1e-12)


def test_bisection_above_its_bracket_moves_out_by_the_first_width():
    # mirror of the case below the bracket: 7 tests to [7.875, 8], the 8th at 8 decides False,
    # the bracket moves to [8, 24] (16 wide, as at the start) and 7 more reach [8, 8.125]: 15
    search = run_bisection(offset.Bisection(-8.0, 8.0, 0.125, max_tests=30), 8.05)
    assert search.tests == 15 and (search.lo, search.hi) == (8.0, 8.125)
    # [-2, 2] to 0.25: 4 tests to [1.75, 2], the 5th at 2 says False, the bracket moves to [2, 6]
    # (4 wide), and 4 more reach [2, 2.25]: 9 tests
    search = run_bisection(offset.Bisection(-2.0, 2.0, 0.25, max_tests=30), 2.1)
    assert (search.lo, search.hi) == (2.0, 2.25) and search.tests == 4 + 1 + 4


@pytest.mark.parametrize("lo, hi, resolution", [(1.0, 1.0, 0.125), (2.0, 1.0, 0.125), (-1.0, 1.0, 0.0), (-1.0, 1.0, -0.1)])
def test_a_bisection_with_no_bracket_or_no_resolution_is_refused(lo, hi, resolution):
    with pytest.raises(ValueError):
        offset.Bisection(lo, hi, resolution)


def test_device_names_are_the_osdi_instances_only():
    netlist = """.subckt bbpfd vdd vss ref fb sgn sgnb
Mold a b 0 0 nmos l=20n
nlow a b 0 0 nmos_rvt l=20n nfin=1
Xinv a b inv
Cw_a a 0 {cwire}
* Ncomment in a comment line
+ Ncontinued
NP_up a b vdd vdd pmos_rvt l=20n nfin=2
.ends bbpfd
"""
    assert offset.device_names(netlist) == ["nlow", "NP_up"]
    with pytest.raises(offset.BenchError, match="no device lines"):
        offset.device_names(".subckt bbpfd a b\nXa a b inv\n.ends\n")


def test_a_preset_cycle_sits_about_the_bracket_s_middle_when_an_end_is_tested():
    # the up search narrowed to [1, 1.25] with lo never tested: the next test is lo = 1 itself,
    # its preset cycle 30 ps before the middle 1.125, not before 1
    s = offset.SeedSearch("t", np.zeros(1), (1.0, 1.25), (5.0, 5.25))
    block = s.block()
    assert block.delays == [1.125 - 30.0, 1.0, 5.125 + 30.0, 5.0]


def test_read_cycles_refuses_an_offset_it_set_but_did_not_read_back():
    block = offset.Block("b", np.array([0.0123456]), [0.0])
    values = {"b_end": offset.stop_of(1), "b_s0": 0.7, "b_r0": 1e-9, "b_f0": 1e-9}
    offset.read_cycles(values, [block], ["Na"], 0.7)                 # not asked: read
    with pytest.raises(offset.BenchError, match="delvtrand None"):
        offset.read_cycles(values, [block], ["Na"], 0.7, check=True)


def test_search_all_checks_the_offsets_in_its_first_run_only(monkeypatch):
    latch = Latch(up=1.2, dn=0.4, skew=0.0)
    checks = []

    def run_blocks(name, blocks, devices, vdd, check=False):
        checks.append(check)
        return {b.label: latch.cycles(b.delays) for b in blocks}

    monkeypatch.setattr(offset, "run_blocks", run_blocks)
    s = offset.SeedSearch("t", np.zeros(1), (-4.0, 4.0), (-4.0, 4.0))
    steps = offset.search_all([s], ["Na"], 0.7, "x")
    assert steps == len(checks) >= 3 and checks == [True] + [False] * (steps - 1)
    assert s.result()["offset_ps"] == pytest.approx(0.8, abs=0.07)


TEMPLATE = """* test deck
.include "@HEADER@"
.include "@NETLIST@"
Vdd vdd 0 @VDD@
Vref ref 0 pwl(@REF_PWL@)
Vfb fb 0 pwl(@FB_PWL@)
.control
@RUNS@
.endc
.end
"""


def fake_ngspice(tmp_path, monkeypatch, template, stdout, code=0):
    """ngspice replaced where the shared runner (benches/spice_run.py) starts its child: the
    ngspice -b command is recorded with its deck, and a Python child that prints stdout and exits
    with code runs in its place, so the runner's own log, exit code and CPU seconds are the ones
    the bench reads; the bench's environment points at tmp_path."""
    (tmp_path / "t.sp").write_text(template)
    monkeypatch.setattr(offset, "TEMPLATE", tmp_path / "t.sp")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "/h/header.sp"), ("SIGNOFF_NETLIST", "/h/net.sp")):
        monkeypatch.setenv(name, str(value))
    decks = []
    real = offset.spice_run.subprocess

    def popen(cmd, **kwargs):
        decks.append(Path(cmd[-1]).read_text())
        assert cmd[:2] == ["ngspice", "-b"] and Path(kwargs.get("cwd")) == tmp_path
        child = f"import sys; sys.stdout.write({stdout!r}); sys.exit({code})"
        return real.Popen([sys.executable, "-c", child], **kwargs)

    monkeypatch.setattr(offset.spice_run, "subprocess", SimpleNamespace(Popen=popen))
    return decks


GOOD_RUN = "b_end = 1.500000e-09\nb_s0 = 6.99e-01\nb_r0 = 5.150000e-10\nb_f0 = 5.170000e-10\n"


def test_run_blocks_fills_the_deck_and_reads_the_run(tmp_path, monkeypatch):
    decks = fake_ngspice(tmp_path, monkeypatch, TEMPLATE, GOOD_RUN)
    block = offset.Block("b", np.array([0.002]), [2.0])
    cycles = offset.run_blocks("r01", [block], ["Nn1"], 0.7)["b"]
    assert cycles == [(True, pytest.approx(2.0, abs=1e-6), None)]
    deck = decks[0]
    assert '.include "/h/header.sp"' in deck and '.include "/h/net.sp"' in deck and "Vdd vdd 0 0.7\n" in deck
    assert "alter @n.xdut.nn1[delvtrand]=2.000000e-03" in deck and "@RUNS@" not in deck
    assert (tmp_path / "r01.sp").read_text() == deck and (tmp_path / "r01.log").read_text() == GOOD_RUN


def test_run_blocks_refuses_a_placeholder_left_in_the_deck(tmp_path, monkeypatch):
    decks = fake_ngspice(tmp_path, monkeypatch, TEMPLATE.replace("Vdd vdd 0 @VDD@", "Vdd vdd 0 @VDD@\nRx a b @RLOAD@"), GOOD_RUN)
    with pytest.raises(offset.BenchError, match="placeholder"):
        offset.run_blocks("r01", [offset.Block("b", np.zeros(1), [2.0])], ["Nn1"], 0.7)
    assert decks == []                                       # refused before ngspice starts


@pytest.mark.parametrize("stdout, code", [(GOOD_RUN, 1), (GOOD_RUN + "Error: no such vector b_s0\n", 0),
                                          (GOOD_RUN + "doAnalyses: Timestep too small\n", 0),
                                          (GOOD_RUN + "tran simulation(s) aborted\n", 0)])
def test_run_blocks_fails_on_a_failed_ngspice_run(tmp_path, monkeypatch, stdout, code):
    fake_ngspice(tmp_path, monkeypatch, TEMPLATE, stdout, code)
    with pytest.raises(offset.BenchError, match="ngspice failed") as error:
        offset.run_blocks("r01", [offset.Block("b", np.zeros(1), [2.0])], ["Nn1"], 0.7)
    assert f"(exit {code})" in str(error.value)              # the child's exit code, through the runner


def test_run_blocks_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(offset.BenchError, match="SIGNOFF_DIR"):
        offset.run_blocks("r01", [offset.Block("b", np.zeros(1), [2.0])], ["Nn1"], 0.7)


# ---- main, with the transients replaced by a latch whose points move with two devices' offsets ----

NETLIST = """.subckt bbpfd vdd vss ref fb sgn sgnb
Nn_a a ref vss vss nmos_rvt l=20n nfin=2
Nn_b b fb vss vss nmos_rvt l=20n nfin=2
Np_c c a vdd vdd pmos_rvt l=20n nfin=2
.ends bbpfd
"""


def latch_bench(tmp_path, monkeypatch, meta_sgn=None):
    """run_blocks replaced: each block a fresh latch (sgn 0 at the start of its transient) with
    up = 6.4 + 100 o0 - 50 o1 + 30 o2 and dn = up - 2.1 (ps, o in V), the pins 13 ps after the
    sources, and the time to decision 20 + 10 / error ps; meta_sgn forces one meta cycle's
    decision. Returns the names of the runs and the blocks of each."""
    (tmp_path / "net.sp").write_text(NETLIST)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_NETLIST", tmp_path / "net.sp"),
                        ("SIGNOFF_HEADER", "/h/header.sp"), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    runs = []

    def run_blocks(name, blocks, devices, vdd, check=False):
        assert devices == ["Nn_a", "Nn_b", "Np_c"] and vdd == 0.7
        runs.append((name, [(b.label, list(b.delays), list(b.offsets)) for b in blocks]))
        out = {}
        for b in blocks:
            up = 6.4 + 100 * b.offsets[0] - 50 * b.offsets[1] + 30 * b.offsets[2]
            cycles = Latch(up=up, dn=up - 2.1, skew=13.0).cycles(b.delays)
            if b.label == "meta":
                assert b.crossings == tuple(range(1, 4 * len(offset.META_ERRORS_PS), 2))   # the tested cycles only
                cycles = [(s, p, 20.0 + 10.0 / offset.META_ERRORS_PS[k // 4] if k in b.crossings else None)
                          for k, (s, p, _) in enumerate(cycles)]
                if meta_sgn is not None:
                    cycles[meta_sgn] = (not cycles[meta_sgn][0],) + cycles[meta_sgn][1:]
            out[b.label] = cycles
        return out

    monkeypatch.setattr(offset, "run_blocks", run_blocks)
    return runs


def test_main_known_offset_spread_and_files(tmp_path, monkeypatch, capsys):
    runs = latch_bench(tmp_path, monkeypatch)
    offset.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # each seed's offset: 5.35 + 100 o0 - 50 o1 + 30 o2 ps, o from numpy's generator at that seed here
    shifts, draws = [], {}
    for seed in range(1, 31):
        o = np.random.default_rng(seed).normal(0.0, 0.015, 3)
        draws[f"seed{seed}"] = o.tolist()
        shifts.append(100 * o[0] - 50 * o[1] + 30 * o[2])
    # each seed's points to SEED_RESOLUTION_PS (0.5 ps): within 0.25 ps
    assert float(out["offset_mean_ps"]) == pytest.approx(5.35 + np.mean(shifts), abs=0.25)
    assert float(out["offset_3sigma_ps"]) == pytest.approx(3 * np.std(shifts, ddof=1), abs=0.3)
    assert 4.0 < float(out["offset_3sigma_ps"]) < 6.5                 # 3 x 15 mV x 116 ps/V = 5.2 ps
    assert float(out["window_ps"]) == pytest.approx(1.05, abs=0.125)
    assert (out["sigma_vt_mv"], out["samples"]) == ("15", "30")
    names = [name for name, _ in runs]
    assert names[0] == "nominal01" and "meta" in names and names[-1].startswith("seeds")
    # the seed-free searches from +-24 ps to 0.25 ps: 48, 24, .., 0.1875 wide, 8 runs (both
    # points inside the bracket, so both ends are tested by the bisection itself)
    assert names[:names.index("meta")] == [f"nominal{k:02d}" for k in range(1, 9)]
    # the seeds from +-4 ps to 0.5 ps: 4 runs where both points lie inside, more for a seed outside
    assert names[names.index("meta") + 1:names.index("meta") + 5] == [f"seeds{k:02d}" for k in range(1, 5)]
    assert all(len(blocks) == 30 for name, blocks in runs if name in ("seeds01", "seeds04"))
    # the first run of the seeds: each seed's offsets on every device, its up test at the
    # seed-free up point (6.4 - 13 ps at the sources) and its dn test at the dn point (4.3 - 13)
    first = dict((label, (delays, offsets)) for label, delays, offsets in runs[names.index("seeds01")][1])
    assert sorted(first) == sorted(draws)
    for label, (delays, offsets) in first.items():
        assert offsets == pytest.approx(draws[label], rel=1e-12)
        assert delays[1] == pytest.approx(-6.6, abs=0.125) and delays[0] == pytest.approx(-36.6, abs=0.125)
        assert delays[3] == pytest.approx(-8.7, abs=0.125) and delays[2] == pytest.approx(21.3, abs=0.125)
    with open(tmp_path / "offset_seeds.csv") as handle:
        rows = list(__import__("csv").DictReader(handle))
    assert [int(r["seed"]) for r in rows] == list(range(1, 31))
    for r, shift in zip(rows, shifts):
        assert float(r["offset_ps"]) == pytest.approx(5.35 + shift, abs=0.25)
        assert float(r["up_ps"]) == pytest.approx(6.4 + shift, abs=0.25)
        assert float(r["dn_ps"]) == pytest.approx(4.3 + shift, abs=0.25)
        assert float(r["window_ps"]) == pytest.approx(1.05, abs=0.5)
    meta = dict(line.split(" ", 1) for line in (tmp_path / "offset_meta.txt").read_text().splitlines()
                if not line.startswith("#"))
    assert meta["corner"] == "tt" and float(meta["pfd_meta_ps"]) == pytest.approx(1.05, abs=0.125)
    assert float(meta["pfd_offset_ps"]) == pytest.approx(float(out["offset_mean_ps"]), abs=1e-4)
    assert float(meta["nominal_up_ps"]) == pytest.approx(6.4, abs=0.125)
    assert float(meta["nominal_dn_ps"]) == pytest.approx(4.3, abs=0.125)
    # the time to decision beyond each point: the up side at up + error, the dn side at dn - error
    for error in offset.META_ERRORS_PS:
        pin, t = map(float, meta[f"decision_up_{error:g}"].split())
        assert pin == pytest.approx(6.4 + error, abs=0.125) and t == pytest.approx(20 + 10 / error, abs=0.005)
        pin, t = map(float, meta[f"decision_dn_{error:g}"].split())
        assert pin == pytest.approx(4.3 - error, abs=0.125) and t == pytest.approx(20 + 10 / error, abs=0.005)


@pytest.mark.parametrize("cycle", [0, 1, 2, 3, 23])
def test_main_fails_when_a_seed_free_cycle_decides_otherwise(tmp_path, monkeypatch, capsys, cycle):
    latch_bench(tmp_path, monkeypatch, meta_sgn=cycle)
    with pytest.raises(offset.BenchError, match=f"seed-free: cycle {cycle} "):
        offset.main()
    assert not (tmp_path / "offset_seeds.csv").exists() and "offset_3sigma_ps" not in capsys.readouterr().out


def test_control_lines_read_the_offsets_back_only_when_asked():
    block = offset.Block("s", np.array([0.012, -0.003]), [-30.0])
    asked = offset.control_lines([block], ["Np_a", "Nn_b"], 0.7, check=True)
    assert asked[-4:] == ["let s_v0 = @n.xdut.np_a[delvtrand]", "print s_v0",
                          "let s_v1 = @n.xdut.nn_b[delvtrand]", "print s_v1"]
    plain = offset.control_lines([block], ["Np_a", "Nn_b"], 0.7)
    assert not any(line.startswith(("let s_v", "print s_v")) for line in plain)
    assert "tran 1p 1.030000e-09 0 5.000e-11 uic" in plain         # from 0 V on every node (uic)


def test_the_deck_s_sources_cover_the_longest_block(tmp_path, monkeypatch):
    two = GOOD_RUN + "c_end = 3.500000e-09\n" + "".join(
        f"c_s{k} = 0.0\nc_r{k} = {0.5 + k}e-9\nc_f{k} = {0.5 + k}e-9\n" for k in range(3))
    decks = fake_ngspice(tmp_path, monkeypatch, TEMPLATE, two)
    blocks = [offset.Block("b", np.zeros(1), [2.0]), offset.Block("c", np.zeros(1), [-30.0, 0.0, 1.0])]
    results = offset.run_blocks("r01", blocks, ["Nn1"], 0.7)
    assert [len(results["b"]), len(results["c"])] == [1, 3]
    ref = decks[0].split("Vref ref 0 pwl(")[1].split(")")[0].split()
    assert len(ref) == 2 * (1 + 4 * 3) and float(ref[-2]) == pytest.approx(3.03e-9, rel=1e-9, abs=0)   # 3 cycles


def test_offset_stats_of_an_odd_count_with_a_negative_mean():
    # -1, -2, -6: mean -3, squares about it 4 + 1 + 9 = 14 over 3 - 1: sigma sqrt(7), 3 sigma 7.9373
    mean, sigma, three = offset.offset_stats([-1.0, -2.0, -6.0])
    assert mean == pytest.approx(-3.0, abs=1e-12) and sigma == pytest.approx(7 ** 0.5, abs=1e-12)
    assert three == pytest.approx(7.937253933, abs=1e-8)
    assert offset.offset_stats([-6.0, -1.0, -2.0])[2] == pytest.approx(three, abs=1e-12)
