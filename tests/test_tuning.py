"""Short tests of the tuning bench's measurements on signals with known answers.

Times in seconds, compared to 1e-15 s (1 fs) unless a test says otherwise; frequencies to 1 ppm;
percentages to 1e-6 %."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tuning  # noqa: E402

VDD = 0.7
FS = 1e-15


def clock(t, rises, duty=0.5, vdd=VDD, edge=10e-12, low=0.0):
    """A trapezoid clock with rising-edge starts at `rises` (each period from one start to the
    next), high for `duty` of its period, linear edges; levels low and vdd."""
    v = np.full_like(t, low)
    for a, b in zip(rises[:-1], rises[1:]):
        period = b - a
        x = t - a
        up = (x >= 0) & (x < period)
        fall = duty * period
        shape = np.where(x < edge, x / edge, np.where(x < fall, 1.0, np.where(x < fall + edge, 1 - (x - fall) / edge, 0.0)))
        v = np.where(up, low + (vdd - low) * shape, v)
    return v


def test_edges_mid_swing_and_direction():
    t = np.arange(0, 2e-9, 0.5e-12)
    rises = np.arange(0, 2.2e-9, 250e-12)
    v = clock(t, rises)
    up = tuning.edges(t, v, VDD / 2)
    down = tuning.edges(t, v, VDD / 2, rising=False)
    # mid-swing of a 10 ps edge is 5 ps after its start
    assert np.allclose(up, rises[:8] + 5e-12, rtol=0, atol=FS)
    assert np.allclose(down, rises[:8] + 125e-12 + 5e-12, rtol=0, atol=FS)


def test_edges_needs_a_crossing_and_sane_input():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(tuning.MeasureError):
        tuning.edges(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(tuning.MeasureError):
        tuning.edges(t[::-1], np.zeros_like(t), VDD / 2)
    with pytest.raises(tuning.MeasureError):
        tuning.edges(t, np.full_like(t, np.nan), VDD / 2)
    with pytest.raises(tuning.MeasureError):
        tuning.edges(t, np.zeros(5), VDD / 2)


def test_frequency_reads_whole_pairs_of_an_alternating_period():
    # periods alternate 248 / 252 ps: the mean is 250 ps exactly over an even count
    periods = np.tile([248e-12, 252e-12], 20)
    e = np.concatenate(([0.0], np.cumsum(periods)))
    f = tuning.frequency(e, 1e-9, e[-1], multiple=2)
    assert f == pytest.approx(4.0e9, rel=1e-6, abs=0)
    # a count of 4 a time over a pattern of 4 periods (the low-power mode's) reads its mean too
    periods = np.tile([248e-12, 251e-12, 249e-12, 252e-12], 10)
    e = np.concatenate(([0.0], np.cumsum(periods)))
    assert tuning.frequency(e, 0.5e-9, e[-1], multiple=4) == pytest.approx(4.0e9, rel=1e-6, abs=0)
    # an odd count would carry half a period's alternation: 1 ps in 250 ps, 0.4 % per period read
    x = tuning.whole_periods(e, 0.5e-9, e[-1], 4)
    assert (len(x) - 1) % 4 == 0 and x[-1] == e[-1]


def test_frequency_fails_on_a_missing_edge_or_a_stopped_train():
    e = np.arange(0, 41) * 250e-12
    with pytest.raises(tuning.MeasureError):
        tuning.frequency(np.delete(e, 20), 0, e[-1])          # one period twice as long
    with pytest.raises(tuning.MeasureError):
        tuning.frequency(e[:20], 0, e[-1])                    # the edges stop half-way
    with pytest.raises(tuning.MeasureError):
        tuning.frequency(e, 9e-9, 9.5e-9)                     # no edge in the window
    with pytest.raises(tuning.MeasureError):
        tuning.frequency(e[::-1], 0, e[-1])


def test_settled_frequency_tells_a_drift():
    e = np.arange(0, 41) * 250e-12
    f, ok, drift = tuning.settled_frequency(e, 0, e[-1], 2e-3)
    assert f == pytest.approx(4e9, rel=1e-6, abs=0) and ok and abs(drift) < 1e-9
    # the period falls by 0.05 % a period: the halves (20 periods apart in the middle) differ by ~1 %
    periods = 250e-12 * (1 - 5e-4 * np.arange(40))
    e = np.concatenate(([0.0], np.cumsum(periods)))
    f, ok, drift = tuning.settled_frequency(e, 0, e[-1], 2e-3)
    assert not ok and 0.009 < drift < 0.011


def test_duty_and_swing_known_and_swapped_edges():
    t = np.arange(0, 3e-9, 0.25e-12)
    rises = np.arange(0, 3.2e-9, 200e-12)
    v = clock(t, rises, duty=0.4, low=0.05)
    mid = (0.05 + VDD) / 2          # at mid-swing both edges cross 5 ps after they start
    duty, swing = tuning.duty_and_swing(t, v, mid, 0.5e-9, 2.9e-9)
    assert duty == pytest.approx(40.0, rel=0, abs=1e-6)
    assert swing == pytest.approx(0.65, rel=0, abs=1e-9)
    # the inverted clock (rising and falling edges swapped) reads 60 %
    duty, _ = tuning.duty_and_swing(t, VDD + 0.05 - v, mid, 0.5e-9, 2.9e-9)
    assert duty == pytest.approx(60.0, rel=0, abs=1e-6)


def test_duty_fails_without_one_fall_a_period():
    t = np.arange(0, 3e-9, 0.25e-12)
    rises = np.arange(0, 3.2e-9, 200e-12)
    v = clock(t, rises, duty=0.4)
    # a glitch: one extra fall and rise in one period
    glitch = (t > 1.5e-9 + 120e-12) & (t < 1.5e-9 + 125e-12)
    v2 = np.where(glitch, 0.0, v)
    with pytest.raises(tuning.MeasureError):
        tuning.duty_and_swing(t, v2, VDD / 2, 0.5e-9, 2.9e-9)


@pytest.mark.parametrize("values, worst", [([48.0, 53.0], 53.0), ([53.0, 48.0], 53.0),
                                           ([52.0, 47.0], 47.0), ([47.0, 52.0], 47.0)])
def test_worst_duty_in_both_orders(values, worst):
    assert tuning.worst_duty(values) == worst


def test_worst_duty_fails_on_nothing_or_nan():
    with pytest.raises(tuning.MeasureError):
        tuning.worst_duty([])
    with pytest.raises(tuning.MeasureError):
        tuning.worst_duty([50.0, float("nan")])


def test_overlap_least_pair_in_both_orders():
    # band 0: 6.0 .. 5.0 GHz, band 1: 5.3 .. 4.4, band 2: 4.5 .. 3.8 GHz
    fast = {0: 6.0e9, 1: 5.3e9, 2: 4.5e9}
    slow = {0: 5.0e9, 1: 4.4e9, 2: 3.8e9}
    # 0-1: 0.3 GHz at 5.15 GHz = 5.8252 %; 1-2: 0.1 GHz at 4.45 GHz = 2.2472 %
    expect = 100 * 0.1 / 4.45
    assert tuning.overlap_min_pct(fast, slow) == pytest.approx(expect, rel=0, abs=1e-6)
    rev_fast = dict(reversed(list(fast.items())))
    rev_slow = dict(reversed(list(slow.items())))
    assert tuning.overlap_min_pct(rev_fast, rev_slow) == pytest.approx(expect, rel=0, abs=1e-6)
    # the other pair the smaller: 0-1 narrowed to 0.05 GHz at 5.025 GHz
    fast[1] = 5.05e9
    assert tuning.overlap_min_pct(fast, slow) == pytest.approx(100 * 0.05 / 5.025, rel=0, abs=1e-6)
    # a gap reads negative
    fast[1] = 4.9e9
    assert tuning.overlap_min_pct(fast, slow) == pytest.approx(100 * -0.1 / 4.95, rel=0, abs=1e-6)


def test_overlap_fails_on_missing_or_bad_bands():
    with pytest.raises(tuning.MeasureError):
        tuning.overlap_min_pct({0: 6e9, 1: 5e9}, {0: 5e9})
    with pytest.raises(tuning.MeasureError):
        tuning.overlap_min_pct({0: 6e9, 2: 5e9}, {0: 5e9, 2: 4e9})
    with pytest.raises(tuning.MeasureError):
        tuning.overlap_min_pct({0: 6e9, 1: float("nan")}, {0: 5e9, 1: 4e9})


def test_period_slope_and_gain_at_4ghz():
    # T = 250 ps + 0.05 ps a code: 1000 codes later the period is 300 ps
    f0, f1000 = 1 / 250e-12, 1 / 300e-12
    slope = tuning.period_slope(0, f0, 1000, f1000)
    assert slope == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    assert tuning.period_slope(1000, f1000, 0, f0) == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    # at 4 GHz: f^2 dT/dcode = 16e18 * 5e-14 = 0.8 MHz a code
    assert tuning.kdco_hz(4e9, slope) == pytest.approx(0.8e6, rel=1e-9, abs=0)
    with pytest.raises(tuning.MeasureError):
        tuning.period_slope(5, f0, 5, f1000)
    with pytest.raises(tuning.MeasureError):
        tuning.period_slope(0, -f0, 1000, f1000)


def test_kdco_deviation_sign_and_size():
    assert tuning.kdco_dev_pct(1.1e-14, 1.0e-14) == pytest.approx(10.0, rel=0, abs=1e-6)
    assert tuning.kdco_dev_pct(1.0e-14, 1.1e-14) == pytest.approx(-100 / 11, rel=0, abs=1e-6)
    with pytest.raises(tuning.MeasureError):
        tuning.kdco_dev_pct(1e-14, 0.0)
    with pytest.raises(tuning.MeasureError):
        tuning.kdco_dev_pct(float("nan"), 1e-14)


def test_code_for_picks_the_band_nearest_mid_range():
    # periods (ps): band b spans 200 + 40 b .. 200 + 40 b + 60 over codes 0 .. 1023
    bands = {b: ((0, 1 / ((200 + 40 * b) * 1e-12)), (1023, 1 / ((260 + 40 * b) * 1e-12))) for b in range(4)}
    # 252 ps lies in band 0 (code 886.6) and band 1 (code 204.6): band 1 is nearer mid-range
    assert tuning.code_for(1 / 252e-12, bands) == (1, 205)
    # 285 ps: band 1 (767.25) and band 2 (85.25): band 1 again, from the other side
    assert tuning.code_for(1 / 285e-12, bands) == (1, 767)
    # 238 ps: band 0 only (code 647.9)
    assert tuning.code_for(1 / 238e-12, bands) == (0, 648)
    assert tuning.code_for(1 / 150e-12, bands) is None


def test_regulation_margins_at_known_temperatures():
    vt25 = tuning.K_B * 298.15 / tuning.Q_E
    low, high = tuning.regulation_margins(0.37, 0.134, 0.58, 25.0)
    assert low == pytest.approx(0.37 - 0.134 - 2 * vt25, rel=0, abs=1e-12)
    assert high == pytest.approx(0.58 - 0.37 - 2 * vt25, rel=0, abs=1e-12)
    # vctrl railed at the PMOS's source: no headroom above
    low, high = tuning.regulation_margins(0.58, 0.134, 0.58, 105.0)
    assert high < 0 < low


def test_read_waves_fails_on_a_garbled_file(tmp_path):
    good = tmp_path / "good.dat"
    rows = "\n".join(f"{i * 1e-12:.6e} {0.1 * i:.6e}" for i in range(200))
    good.write_text("time v(xa.p0)\n" + rows + "\n")
    waves = tuning.read_waves(good)
    assert len(waves["time"]) == 200 and waves["v(xa.p0)"][10] == pytest.approx(1.0, abs=1e-12)
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(xa.p0) v(xa.vctrl)\n" + rows + "\n")
    with pytest.raises(tuning.BenchError):
        tuning.read_waves(bad)
    short = tmp_path / "short.dat"
    short.write_text("time v(xa.p0)\n" + "\n".join(rows.split("\n")[:5]) + "\n")
    with pytest.raises(tuning.BenchError):
        tuning.read_waves(short)


def test_off_bit_ic_names_every_off_bit():
    p = tuning.Point("corner", 0, 0, 0, 0, "sweep")
    line = tuning.off_bit_ic(p, "xa", 105.0)
    assert line.startswith(".ic ") and line.count("v(xa.xdco.xcsw.b") == 3 + 10 + 1
    d = 1.3 * tuning.K_B * 378.15 / tuning.Q_E * math.log(2)
    assert f"v(xa.xdco.xcsw.bfine9)={-d:.4f}" in line
    full = tuning.Point("corner", 0, 7, 1023, 1, "sweep")
    assert tuning.off_bit_ic(full, "xb", 25.0).startswith("*")


def body_lines(text):
    return [line for line in re.sub(r"\n\+", " ", text).split("\n") if line and not line.startswith("*")]


def op_points():
    """An operating point of both modes with a distinct value at every node (lp 1 higher by 1 mV)."""
    return {lp: {name: 0.1 + 0.01 * i + 0.001 * lp for i, name in enumerate(tuning.OP_NODES)} for lp in (0, 1)}


def op_stdout(points):
    return "\n".join(f"v({name}) = {value:.6e}" for lp in (0, 1) for name, value in points[lp].items()) + "\n"


def test_read_op_reads_both_modes_in_order():
    points = op_points()
    got = tuning.read_op("Doing analysis at TEMP = 25\n" + op_stdout(points), 0, "op")
    for lp in (0, 1):
        for name in tuning.OP_NODES:
            assert got[lp][name] == pytest.approx(points[lp][name], rel=1e-6, abs=0)
    assert got[1]["vsw"] - got[0]["vsw"] == pytest.approx(1e-3, rel=1e-4)


def test_read_op_fails_on_a_missing_node_a_garbled_value_or_an_error():
    text = op_stdout(op_points())
    with pytest.raises(tuning.BenchError):
        tuning.read_op("\n".join(line for line in text.split("\n") if not line.startswith("v(x2.sp)")), 0, "op")
    with pytest.raises(tuning.BenchError):
        tuning.read_op(text.replace("v(vgn) = ", "v(vgn) = nan", 1), 0, "op")
    with pytest.raises(tuning.BenchError):
        tuning.read_op(text, 1, "op")
    with pytest.raises(tuning.BenchError):
        tuning.read_op(text + "v(vr) = 0.5\n", 0, "op")         # a node printed three times


def test_start_ic_names_supplies_codes_and_the_bias_of_the_mode():
    setting = tuning.Setting("corner", Path("h"), 0.7, 25.0, 1.0, 1.0, op=op_points())
    line = tuning.start_ic(tuning.Point("corner", 1, 2, 600, 0, "lp1"), "xa", setting)
    assert line.startswith(".ic ") and "\n" not in line
    for node in ("vdd_dco", "vdd_div", "vdd_buf"):
        assert f"v({node})=0.7000" in line
    # band 2 fine 600 (512 + 64 + 16 + 8), lp 1, en high, rband 1: lines and their drivers
    for name, level in (("en", 0.7), ("lp", 0.7), ("rband0", 0.7), ("rband1", 0), ("band1", 0.7), ("band0", 0),
                        ("fine9", 0.7), ("fine0", 0), ("fine3", 0.7), ("prop", 0), ("nsel", 0)):
        assert f"v(xa.{name})={level:.4f}" in line and f"v(xa.{name}_drv)={level:.4f}" in line, name
    assert "v(xa.xdco.xcsw.lpb)=0.0000" in line
    # the low-power mode's operating point, not the low-noise one's
    assert f"v(xa.xdco.vsw)={op_points()[1]['vsw']:.5f}" in line
    assert f"v(xa.xdco.xdet.sp)={op_points()[1]['x2.sp']:.5f}" in line
    assert line.count("v(xa.xdco.") == len(tuning.OP_NODES) + 1
    with pytest.raises(tuning.BenchError):
        tuning.start_ic(tuning.Point("corner", 0, 2, 600, 0, "sweep"), "xa",
                        tuning.Setting("corner", Path("h"), 0.7, 25.0, 1.0, 1.0))


def test_vs_ic_lands_the_start_on_the_preset():
    # CLa (0.64 of CL) at the .ic, CLb (0.36) at its own 0.13 V: the shared charge gives the preset
    for vs in (0.099, 0.13, 0.16):
        x = tuning.vs_ic(vs)
        assert 0.64 * x + 0.36 * 0.13 == pytest.approx(vs, abs=1e-12)
    assert tuning.vs_ic(0.099) == pytest.approx(0.08156, abs=1e-5)


def test_deck_fills_every_field(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    setting = tuning.Setting("corner", tmp_path / "header.spice", 0.7, 25.0, 1.0, 1.0, op=op_points())
    a = tuning.Point("corner", 0, 2, 600, 0, "sweep", 0.373, 0.134)
    text = tuning.deck(a, setting, tmp_path / "x.dat")
    assert not re.search(r"@[A-Z_]+@", "\n".join(line for line in text.split("\n") if not line.startswith("*")))
    assert "\nXa vdd_dco vdd_div vdd_buf tuning_dut" in text
    # 600 = 512 + 64 + 16 + 8; band 2
    assert "c_band0=0 c_band1=1 c_band2=0" in text
    # the FLL's state nodes start from their preset by .ic only: no source acts on them
    # vs's .ic is lower than its preset by CLb's own ic (0.64 x + 0.36 x 0.13 V = 0.134 V)
    assert ".ic v(xa.vctrl)=0.37300 v(xa.vs)=0.13625 " in text
    assert "\n.ic v(vdd_dco)=0.7000 v(vdd_div)=0.7000 v(vdd_buf)=0.7000 " in text
    assert not [line for line in body_lines(text) if line[0] in "BbVvIiRr" and re.search(r"\b(vctrl|vs)\b", line)]
    # the ring's ten phases in one static pattern with one stage in transition (cells/ring5.sp)
    ic = re.sub(r"\n\+", " ", text)
    for node, level in (("p0", "0"), ("p3", "{vdd}"), ("p4", "0"), ("n0", "{vdd}"), ("n4", "{vdd}")):
        assert f"v(xa.{node})={level}" in ic
    # tspc_div2 is loaded by the whole divider, as the product connects it
    body = [line for line in text.split("\n") if line and not line.startswith("*")]
    assert "Xdiv vdd_div 0 p0 nsel nsel nsel nsel phi phib fb divider" in body
    assert not [line for line in body if line.lower().startswith("xd2 ") or line.lower().startswith("xc0 ")]
    assert "c_fine3=1 c_fine4=1 c_fine5=0 c_fine6=1 c_fine7=0 c_fine8=0 c_fine9=1" in text
    # the bank's code latches start at the code, on the off bits' .ic line: one line, because the
    # template names its fields in comments (a second line there would leave the comment's words
    # in the netlist)
    latch_lines = [line for line in body if "xcsw.qfine0" in line]
    assert len(latch_lines) == 1 and latch_lines[0].startswith(".ic v(xa.xdco.xcsw.bband0)=")
    assert "v(xa.xdco.xcsw.qfine3)=0.7000 v(xa.xdco.xcsw.qfine4)=0.7000 v(xa.xdco.xcsw.qfine5)=0 " in latch_lines[0]
    assert not [line for line in body if "(see below)" in line or "code latches" in line]
    assert ".tran 1p 4.5e-09 0 5e-12 uic" in text      # the sweep's 4.5 ns run, 5 ps step
    # the 4 GHz band's ends, the low-power mode, the typical corner and the output clock keep 3 ps
    for kind, stop in (("anchor", "9e-09"), ("lp1", "8.5e-09"), ("typical", "9e-09"), ("clock", "4.5e-09"),
                       ("clock_slow", "6e-09")):
        text = tuning.deck(tuning.Point("corner", 0, 2, 600, 0, kind, 0.373, 0.134), setting, tmp_path / "x.dat")
        assert f".tran 1p {stop} 0 3e-12 uic" in text, kind
    text = tuning.deck(tuning.Point("corner", 0, 2, 600, 0, "sweep_slow", 0.373, 0.134), setting, tmp_path / "x.dat")
    assert ".tran 1p 6e-09 0 5e-12 uic" in text


def test_prop_twin_adds_the_share_to_the_period(monkeypatch):
    point = tuning.Point("corner", 1, 2, 1023, 0, "lp1", 0.36, 0.16)
    point.result = {"f": 4.0e9, "vctrl": 0.3612}
    monkeypatch.setattr(tuning, "prop_share", lambda p, s: 2.0e-4)
    twin = tuning.prop_twin(point, None)
    # 250 ps * (1 + 2e-4) = 250.05 ps: 0.05 ps longer, 0.8 MHz lower
    assert (1 / twin.result["f"] - 1 / point.result["f"]) == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    assert (twin.lp, twin.band, twin.fine, twin.prop) == (1, 2, 1023, 1)
    assert twin.result["vctrl"] == point.result["vctrl"]


def test_params_read_here_from_the_locked_limits(tmp_path):
    # make_params reads ss at 105 C and ff at -40 C (their own temperatures, where the tuning rows
    # run), and tt at both ends (its own 25 C is between them)
    got = {(c, t): tuning.params_read_here(c, t) for c in ("tt", "ss", "ff") for t in (-40.0, 105.0)}
    assert got == {("tt", -40.0): True, ("tt", 105.0): True, ("ss", -40.0): False, ("ss", 105.0): True,
                   ("ff", -40.0): True, ("ff", 105.0): False}
    assert tuning.params_read_here("tt", 25.0)
    with pytest.raises(tuning.BenchError, match="'sf'"):
        tuning.params_read_here("sf", 25.0)
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(tuning.BenchError):
        tuning.params_read_here("tt", 25.0, garbled)
    no_rows = tmp_path / "no_rows.toml"
    no_rows.write_text('[[corner]]\nname = "ss"\ntemp = 105\n')
    with pytest.raises(tuning.BenchError, match="no tuning row"):
        tuning.params_read_here("ss", -40.0, no_rows)
