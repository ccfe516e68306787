"""Tests of the DCO block benches' plumbing (benches/dco_closed.py, benches/dco_closed.sp,
benches/fll.py's codes): the deck wires the leaf cells as cells/dco.sp and the top do, its fields
are all filled, the codes' bits are right, and a netlist with another fine width is refused."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_closed as dc  # noqa: E402
import fll  # noqa: E402


def subckt(path, name):
    """(ports, body lines) of a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    assert match, f"{name} not in {path}"
    return match[1].split(), [line for line in match[2].split("\n") if line and not line.startswith("*")]


def template_lines():
    return [line for line in dc.TEMPLATE.read_text().split("\n") if line and not line.startswith("*")]


def test_template_wires_the_leaves_as_dco_sp():
    ports, body = subckt(ROOT / "cells/dco.sp", "dco")
    deck = {line.split()[0].lower(): line.split()[1:] for line in template_lines() if line[0] in "XxCc"}
    supplies = {"xbias": "vdd_bias", "xdet": "vdd_det", "xcsw": "vdd_csw", "xring": "vdd_ring"}
    for line in body:
        words = line.split()
        name = words[0].lower()
        assert name in deck, f"{words[0]} of cells/dco.sp is not in the deck"
        if name.startswith("x"):
            expected = [supplies[name] if w == "vdd" else "0" if w == "vss" else w for w in words[1:]]
        else:
            expected = ["0" if w == "vss" else w for w in words[1:]]
        assert deck[name] == expected, f"{words[0]}: deck {deck[name]} against dco.sp {expected}"
    # every port of dco is a net of the deck with the same name
    nets = {w for words in deck.values() for w in words}
    assert set(ports) - {"vdd", "vss"} <= nets


def test_template_loads_as_the_top():
    _, analog = subckt(ROOT / "cells/oscsampclk_analog.sp", "oscsampclk_analog")
    _, divider = subckt(ROOT / "cells/divider.sp", "divider")
    xdiv = next(line.split() for line in analog if line.lower().startswith("xdiv "))
    xbuf = next(line.split() for line in analog if line.lower().startswith("xbuf "))
    xd2 = next(line.split() for line in divider if line.lower().startswith("xd2 "))
    dports, _ = subckt(ROOT / "cells/divider.sp", "divider")
    top = dict(zip(dports, xdiv[1:-1]))                 # divider port -> net of the top
    deck = {line.split()[0].lower(): line.split()[1:] for line in template_lines() if line[0] in "Xx"}
    # tspc_div2: clk on p0, q and qb make phi and phib (the divider's q, qb are the top's phi, phib)
    assert deck["xd2"][2:] == [top[xd2[3]], top[xd2[4]], top[xd2[5]], "tspc_div2"]
    assert [top[xd2[3]], top[xd2[4]], top[xd2[5]]] == ["p0", "phi", "phib"]
    # its q clocks the first 2/3 cell, as in the divider
    assert deck["xc0"][2] == "phi" and deck["xc0"][-1] == "div23_cell"
    # clk_buf on n0 and p0 (its two inputs, in and inb) into the 20 fF load
    assert deck["xbuf"][2:] == [xbuf[3], xbuf[4], "clk_adc", "clk_buf"] and xbuf[3:5] == ["n0", "p0"]
    assert any(re.fullmatch(r"Cadc clk_adc 0 20f", line) for line in template_lines())


def test_fill_leaves_no_field_and_refuses_a_missing_one(tmp_path):
    deck = dc.fill("t", ".param x=1", ".control\n.endc", "/h.spice", "/n.spice")
    assert not re.search(r"@[A-Z]+@", deck) and '.include "/h.spice"' in deck and '.include "/n.spice"' in deck
    broken = tmp_path / "t.sp"
    broken.write_text(dc.TEMPLATE.read_text().replace("@CONTROL@", ""))
    with pytest.raises(dc.BenchError):
        dc.fill("t", "", "", "/h", "/n", template=broken)
    extra = tmp_path / "u.sp"
    extra.write_text(dc.TEMPLATE.read_text() + "@OTHER@\n")
    with pytest.raises(dc.BenchError):
        dc.fill("t", "", "", "/h", "/n", template=extra)


def test_every_code_pin_has_a_source_and_a_level():
    # the code sources are dco_closed.codes_field's, written into the template's CODES field for a
    # deck's number of steps (the template held five fixed levels a..e at four step times before)
    assert "@CODES@" in dc.TEMPLATE.read_text() and "@SAVE@" in dc.TEMPLATE.read_text()
    for steps in (1, 4, 24):
        text = re.sub(r"\n\+", " ", dc.codes_field(steps))
        for pin in dc.CODE_PINS:
            levels = " .*".join(f"{{vdd\\*l{j}_{pin}}}" for j in range(steps + 1))
            assert re.search(rf"(?m)^V{pin}_drv {pin}_drv 0 pwl\(0 {levels}\)$", text), (pin, steps)
            assert len(re.findall(rf"{{vdd\*l\d+_{pin}}}", text)) == 2 * steps + 1
        # upd: low until t_s1, toggled at every step time
        upd = re.search(r"(?m)^Vupd_drv upd_drv 0 pwl\((.*)\)$", text)[1].split()
        assert upd[:2] == ["0", "0"] and len(upd) == 2 + 4 * steps
        assert upd[2::4] == [f"{{t_s{j}}}" for j in range(1, steps + 1)]
        assert upd[5::4] == ["{vdd}" if j % 2 else "0" for j in range(1, steps + 1)]
    template = re.sub(r"\n\+", " ", dc.TEMPLATE.read_text())
    for pin in dc.CODE_PINS:
        assert re.search(rf"(?m)^R{pin} {pin}_drv {pin} 1k$", template), pin
    assert re.search(r"(?m)^Rupd upd_drv upd 1k$", template)
    with pytest.raises(dc.BenchError):
        dc.codes_field(0)
    codes = [dc.levels(2, c) for c in (512, 528, 544, 560, 576)]
    values = dc.code_params(codes, [10e-9, 10.25e-9, 10.5e-9, 10.75e-9])
    for pin in dc.CODE_PINS:
        for j in range(5):
            assert values[f"l{j}_{pin}"] in (0, 1), pin
    # fine bits 4 and 5 count up, bit 6 rises last; no lower bit moves
    assert [values[f"l{j}_fine4"] for j in range(5)] == [0, 1, 0, 1, 0]
    assert [values[f"l{j}_fine5"] for j in range(5)] == [0, 0, 1, 1, 0]
    assert [values[f"l{j}_fine6"] for j in range(5)] == [0, 0, 0, 0, 1]
    assert [values[f"l{j}_fine9"] for j in range(5)] == [1] * 5
    assert values["t_s1"] == "1e-08" and values["t_s4"] == "1.075e-08" and "t_s5" not in values
    # one code: one step, past the run; in a deck of 4 steps every level the same and every step
    # time past the run
    held = dc.code_params([codes[0]])
    assert set(k for k in held if k.startswith("t_s")) == {"t_s1"} and float(held["t_s1"]) >= dc.T_NEVER_S
    held = dc.code_params([codes[0]], steps=4)
    assert all(held[f"l{j}_fine9"] == 1 for j in range(5))
    assert all(float(held[f"t_s{j}"]) >= dc.T_NEVER_S for j in range(1, 5))
    # two codes in a deck of three steps: the second code holds the rest
    two = dc.code_params(codes[:2], [10e-9], steps=3)
    assert [two[f"l{j}_fine4"] for j in range(4)] == [0, 1, 1, 1] and float(two["t_s2"]) >= dc.T_NEVER_S
    lines = dc.params(codes, [10e-9, 10.25e-9, 10.5e-9, 10.75e-9])
    assert "t_s2=1.025e-08" in lines and "l0_fine6=0 l1_fine6=0 l2_fine6=0 l3_fine6=0 l4_fine6=1" in lines
    assert dc.steps_of([lines]) == 4 and dc.steps_of([dc.params([codes[0]], steps=24)]) == 24
    for bad in (([codes[0]], [1e-9]), (codes, [1e-9, 1e-9, 2e-9, 3e-9]), ([], []), (codes, [1e-9, 2e-9, 3e-9, 4e-9], 3),
                ([codes[0], codes[1]], [2.0]), ([codes[0] | {"fine3": 2}],)):
        with pytest.raises(dc.BenchError):
            dc.code_params(*bad)


def test_the_deck_fills_its_code_sources_and_vectors_for_its_steps():
    codes = [dc.levels(2, 511, prop=0), dc.levels(2, 512, prop=1)]
    param_lines = dc.params(codes * 3, [10e-9 + 8e-9 * j for j in range(5)])
    deck = dc.fill("t", param_lines, ".control\n.endc", "/h.spice", "/n.spice", vectors=["v(p0)", "v(xcsw.ld)"])
    assert "{t_s5+t_edge}" in deck and "{t_s6}" not in deck and ".save v(p0) v(xcsw.ld)" in deck
    assert not re.search(r"@[A-Z]+@", deck)
    default = dc.fill("t", dc.params([codes[0]]), ".control\n.endc", "/h.spice", "/n.spice")
    assert ".save " + " ".join(dc.VECTORS) in default and "{t_s2}" not in default and "{t_s1+t_edge}" in default
    # the latches' start levels are the first code's
    assert ".ic v(xcsw.qfine0)={vdd*sup*l0_fine0}" in default


def test_levels_bits():
    lv = dc.levels(5, 600, prop=0, lp=1)
    assert [lv[f"band{i}"] for i in range(3)] == [1, 0, 1]
    assert sum(lv[f"fine{i}"] << i for i in range(10)) == 600
    assert lv["prop"] == 0 and lv["lp"] == 1 and lv["en"] == 1 and (lv["rband0"], lv["rband1"]) == (1, 0)
    for bad in ((8, 0), (0, 1024), (-1, 0)):
        with pytest.raises(dc.BenchError):
            dc.levels(*bad)


def test_codes_from_the_design_line():
    # tt: 4 GHz at band 2 fine 600 (cells/dco.sp)
    assert abs(dc.predicted_code(4e9, 1.0, 1.0) - dc.CODE_4GHZ_TT) < 1e-6
    assert dc.split_code(dc.predicted_code(4e9, 1.0, 1.0)) == (2, 600)
    # ss (rfac*cfac 1.155): faster passives' inverse, band 1 near fine 536; ff (0.855): band 3 fine
    # 859 or band 4 fine 185 (the same code); the design line lands within 60 LSB of both
    ss = dc.predicted_code(4e9, 1.10, 1.05)
    ff = dc.predicted_code(4e9, 0.90, 0.95)
    assert abs(ss - (1 * dc.BAND_STEP_LSB + 536)) < 60
    assert abs(ff - (3 * dc.BAND_STEP_LSB + 859)) < 60
    # a lower frequency needs more capacitance
    assert dc.predicted_code(3e9, 1, 1) > dc.predicted_code(4e9, 1, 1) > dc.predicted_code(5e9, 1, 1)
    with pytest.raises(dc.BenchError):
        dc.split_code(8 * dc.BAND_STEP_LSB + 1000)


def test_split_code_places_a_code_just_off_the_end_bands_at_their_ends():
    # ss -40 C: the line through 4 and 3 GHz put 5 GHz at code 26, inside band 0 but below the
    # fine range that leaves room for the step
    assert dc.split_code(26) == (0, dc.FINE_EDGE)
    assert dc.split_code(dc.FINE_EDGE) == (0, dc.FINE_EDGE)
    top = 7 * dc.BAND_STEP_LSB + dc.FINE_MAX
    assert dc.split_code(top + 10) == (7, dc.FINE_MAX - dc.FINE_EDGE)
    # mid-range codes are not moved
    assert dc.split_code(2 * dc.BAND_STEP_LSB + 600) == (2, 600)
    # farther off than the reach: refused, at both ends
    with pytest.raises(dc.BenchError):
        dc.split_code(dc.FINE_EDGE - dc.END_REACH_LSB - 1)
    with pytest.raises(dc.BenchError):
        dc.split_code(7 * dc.BAND_STEP_LSB + dc.FINE_MAX - dc.FINE_EDGE + dc.END_REACH_LSB + 1)


def test_start_vctrl_follows_temperature_and_process():
    assert dc.start_vctrl("tt", 25.0) == pytest.approx(0.373, abs=1e-4)
    assert dc.start_vctrl("tt", -40.0) == pytest.approx(0.3875, abs=1e-4)
    assert dc.start_vctrl("ss", -40.0) == pytest.approx(0.3875 + 0.021, abs=1e-4)
    assert dc.start_vctrl("ff", 105.0) == pytest.approx(0.347 - 0.0095, abs=1e-4)
    # colder is higher, ss above ff
    assert dc.start_vctrl("tt", -40.0) > dc.start_vctrl("tt", 105.0)
    assert dc.start_vctrl("ss", 25.0) > dc.start_vctrl("ff", 25.0)
    s = dc.start_state("tt", 25.0, {0: 0.130, 1: 0.156})
    assert s["vs"] == {0: pytest.approx(0.1324), 1: pytest.approx(0.1584)}


def test_template_loads_tspc_div2_with_the_divider_chain():
    _, divider = subckt(ROOT / "cells/divider.sp", "divider")
    dports, _ = subckt(ROOT / "cells/divider.sp", "divider")
    deck = {line.split()[0].lower(): line.split()[1:] for line in template_lines() if line[0] in "Xx"}
    # the divider's ports as the deck names them: clk p0, ratio code low (N = 16), q phi, qb phib
    net = dict(zip(dports, ["vdd", "0", "p0", "0", "0", "0", "0", "phi", "phib", "fb"]))
    for line in divider:
        words = line.split()
        if not words[0].lower().startswith("xc"):
            continue
        expected = [net.get(w, w) for w in words[1:]]
        got = ["vdd" if w == "vdd_div23" else w for w in deck[words[0].lower()]]
        assert got == expected, f"{words[0]}: deck {got} against cells/divider.sp {expected}"
    # fb carries the detector's input gates
    body = template_lines()
    assert any(re.match(r"Nfbp xb fb \S+ \S+ pmos_rvt l=20n nfin=2", line) for line in body)
    assert any(re.match(r"Nfbn xb fb 0 0 nmos_rvt l=20n nfin=2", line) for line in body)


def test_netlist_fine_width_checked(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(".subckt csw_bank vdd vss vs phi phib lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5\n"
                    "+ fine6 fine7 fine8 fine9 prop\n.ends\n")
    dc.check_netlist(good)
    old = tmp_path / "old.spice"
    old.write_text(".subckt csw_bank vdd vss vs phi phib lp band0 band1 band2 fine0 fine1 fine2 fine3 fine4 "
                   "fine5 fine6 fine7 prop\n.ends\n")
    with pytest.raises(dc.BenchError):
        dc.check_netlist(old)
    none = tmp_path / "none.spice"
    none.write_text(".subckt ring5 vdd vss\n.ends\n")
    with pytest.raises(dc.BenchError):
        dc.check_netlist(none)


def test_control_one_transient_a_run():
    text = dc.control([({"sup": 0.99}, "/d/a.dat", 16e-9), ({"sup": 1.01, "a_lp": 1}, "/d/b.dat", 20e-9)])
    lines = text.split("\n")
    assert lines[0] == ".control" and lines[-1] == ".endc" and "quit" in lines
    assert lines.count("reset") == 2
    assert "tran 1p 1.6e-08 0 3e-12 uic" in lines and "tran 1p 2e-08 0 3e-12 uic" in lines
    assert lines.index("alterparam sup=0.99") < lines.index("tran 1p 1.6e-08 0 3e-12 uic") < lines.index("alterparam sup=1.01")
    assert sum(line.startswith("wrdata /d/a.dat v(p0)") for line in lines) == 1
    # a bench's own largest step and vectors
    own = dc.control([({}, "/d/c.dat", 1e-8)], ["v(p0)", "v(xcsw.ld)"], 1.5e-12).split("\n")
    assert "tran 1p 1e-08 0 1.5e-12 uic" in own and "wrdata /d/c.dat v(p0) v(xcsw.ld)" in own


def test_fll_step_switches_one_bit_on_about_the_code():
    for fine in (600, 536, 100, 900, 64, 959):
        base, stepped = fll.step_codes(fine)
        assert stepped - base == fll.STEP_LSB == 2 ** fll.STEP_BIT
        assert base ^ stepped == fll.STEP_LSB and not base & fll.STEP_LSB    # only that bit, switched on
        assert abs((base + stepped) / 2 - fine) <= fll.STEP_LSB
        assert 0 <= base and stepped <= dc.FINE_MAX


def test_fll_row_figure_least_of_3_and_5_ghz():
    values = {(3e9, 0): 200e6, (3e9, 1): 120e6, (5e9, 0): 150e6, (5e9, 1): 95e6, (4e9, 0): 10e6, (4e9, 1): 20e6}
    assert fll.row_figure(values) == 95e6                 # the 4 GHz point is not in the row
    swapped = dict(values) | {(3e9, 1): 95e6, (5e9, 1): 120e6}
    assert fll.row_figure(swapped) == 95e6
    lower_first = dict(values) | {(3e9, 0): 60e6}
    assert fll.row_figure(lower_first) == 60e6
    with pytest.raises(dc.BenchError):
        fll.row_figure({k: v for k, v in values.items() if k != (5e9, 1)})
    with pytest.raises(dc.BenchError):
        fll.row_figure(dict(values) | {(5e9, 0): float("nan")})



def _fit_run_point(monkeypatch, first_errors, every_call=False):
    """fll.run_point stood in: its first call (every call, with every_call) gives each mode of
    first_errors its FitError (the others a fit), a later call a fit for each mode asked. Returns
    the calls (modes, more_s, after_s, retry) and the fit."""
    calls, fit = [], object()

    def run_point(target, band, fine, start, modes=fll.MODES, more_s=None, after_s=None, retry=False):
        calls.append((tuple(modes), more_s, after_s, retry))
        errors = first_errors if every_call or len(calls) == 1 else {}
        return 100, 164, {m: (errors.get(m, fit), {"f": target}) for m in modes}

    monkeypatch.setattr(fll, "run_point", run_point)
    return calls, fit


FIRST = ((0, 1), {0: 0.0, 1: 0.0}, {}, False)          # measure's first call: both modes, as set
START = {"vctrl": 0.4, "vs": {0: 0.14, 1: 0.17}}


def test_a_response_not_settled_within_the_record_is_run_again_and_an_unresolved_one_fails(monkeypatch):
    upper = fll.fll_fit.FitError("the first-order fit ends at its upper bound (tau 358.1 ns, 30 times the record "
                                 "after the step): the response has not settled within the record")
    calls, fit = _fit_run_point(monkeypatch, {1: upper})
    notes, unsettled = [], set()
    base, stepped, out = fll.measure(5e9, 0, 153, START, notes, unsettled=unsettled)
    assert calls == [FIRST, ((1,), {1: fll.RETRY_MORE_S}, fll.T_AFTER_RETRY_S, True)]   # lp 1 alone, longer
    assert out[0][0] is fit and out[1][0] is fit
    assert len(notes) == 1 and notes[0].startswith("5.0 GHz lp 1: the first-order fit ends at its upper bound")
    assert unsettled == set()                         # unsettled at the end, not before the step
    # the lower bound (a response faster than the blocks resolve) is no drift: it fails at once
    lower = fll.fll_fit.FitError("the first-order fit ends at its lower bound (tau 0.001 ns): the blocks can't "
                                 "resolve the response")
    calls, _ = _fit_run_point(monkeypatch, {0: lower})
    with pytest.raises(fll.fll_fit.FitError, match="lower bound"):
        fll.measure(5e9, 0, 153, START, [])
    assert calls == [FIRST]
    # a second failure of the same mode fails
    calls, _ = _fit_run_point(monkeypatch, {1: upper}, every_call=True)
    with pytest.raises(fll.fll_fit.FitError, match="upper bound"):
        fll.measure(5e9, 0, 153, START, [])
    assert calls == [FIRST, ((1,), {1: fll.RETRY_MORE_S}, fll.T_AFTER_RETRY_S, True)]   # once again, no more


# fll_fit's own words for a response not settled when stepped, and for one not settled at the end
DRIFT = "the frequency drifts by -8.929e+06 Hz before the step, over 10% of the step (-5.805e+07 Hz): not settled when stepped"
SCATTER = "the step (-7.314e+07 Hz) is not above 10 times the scatter before it (8.1e+06 Hz)"
TAIL = "the last quarter lies 4.595e+06 Hz from the fitted final value, over 5% of the step: the response has not settled"
SLOW = "the response does not settle within the record: settling time 5.2 ns against 12 ns after the step"


def test_unsettled_before_the_step_is_told_from_unsettled_at_the_end():
    assert fll.unsettled_before_the_step(fll.fll_fit.FitError(DRIFT))
    assert fll.unsettled_before_the_step(fll.fll_fit.FitError(SCATTER))
    assert not fll.unsettled_before_the_step(fll.fll_fit.FitError(TAIL))
    assert not fll.unsettled_before_the_step(fll.fll_fit.FitError(SLOW))


def test_a_mode_unsettled_before_its_step_is_noted_and_a_longer_mode_settles_longer_from_the_start(monkeypatch):
    calls, _ = _fit_run_point(monkeypatch, {0: fll.fll_fit.FitError(DRIFT)})
    unsettled = set()
    fll.measure(4e9, 1, 447, START, [], unsettled=unsettled)
    assert unsettled == {0}
    assert calls[1] == ((0,), {0: fll.RETRY_MORE_S}, fll.T_AFTER_RETRY_S, True)
    # at a later point that mode settles RETRY_MORE_S longer at once, the other as set
    calls, _ = _fit_run_point(monkeypatch, {})
    fll.measure(3e9, 3, 661, START, [], longer=(0,), unsettled=unsettled)
    assert calls == [((0, 1), {0: fll.RETRY_MORE_S, 1: 0.0}, {}, False)]
    # and should it still drift, its rerun adds RETRY_MORE_S to what it had
    calls, _ = _fit_run_point(monkeypatch, {0: fll.fll_fit.FitError(SCATTER)})
    fll.measure(5e9, 0, 128, START, [], longer=(0,))
    assert calls[1] == ((0,), {0: 2 * fll.RETRY_MORE_S}, fll.T_AFTER_RETRY_S, True)
    # a mode run to its step only asks for no record after it
    calls, _ = _fit_run_point(monkeypatch, {})
    fll.measure(4e9, 2, 653, START, [], to_step=(1,))
    assert calls == [((0, 1), {0: 0.0, 1: 0.0}, {1: 0.0}, False)]


def test_a_mode_run_at_once_as_its_rerun_is_the_reruns_deck(monkeypatch):
    # ss -40 C, 4 GHz: the low-noise run as its rerun was (6 ns more, 20 ns after), the low-power
    # run to its step as before; the low-noise mode counts as not settled when stepped
    calls, _ = _fit_run_point(monkeypatch, {})
    notes, unsettled = [], set()
    fll.measure(4e9, 1, 447, START, notes, unsettled=unsettled, to_step=(1,), at_once={0: "before"})
    assert calls == [((0, 1), {0: fll.RETRY_MORE_S, 1: 0.0}, {1: 0.0, 0: fll.T_AFTER_RETRY_S}, False)]
    assert unsettled == {0} and "4.0 GHz lp 0: run at once as its rerun (6 ns more" in notes[0]
    # ss -40 C, 5 GHz: lp 0 longer from the earlier point, lp 1 as its rerun; unsettled at the end
    # is no reason to settle longer later
    calls, _ = _fit_run_point(monkeypatch, {})
    unsettled = set()
    fll.measure(5e9, 0, 132, START, [], longer=(0,), unsettled=unsettled, at_once={1: "end"})
    assert calls == [((0, 1), {0: fll.RETRY_MORE_S, 1: fll.RETRY_MORE_S}, {1: fll.T_AFTER_RETRY_S}, False)]
    assert unsettled == set()
    # still unsettled: run again as any other, with RETRY_MORE_S more than it had
    calls, _ = _fit_run_point(monkeypatch, {1: fll.fll_fit.FitError(DRIFT)})
    fll.measure(5e9, 0, 173, START, [], at_once={0: "before", 1: "before"})
    assert calls[1] == ((1,), {1: 2 * fll.RETRY_MORE_S}, fll.T_AFTER_RETRY_S, True)
    # a mode both stopped at its step and run as its rerun, or an unknown mark, fails
    for bad in ({"to_step": (0,), "at_once": {0: "before"}}, {"at_once": {1: "later"}}):
        with pytest.raises(dc.BenchError):
            fll.measure(4e9, 1, 447, START, [], **bad)


def test_main_runs_at_once_what_ring5_reran_and_nothing_elsewhere(monkeypatch, tmp_path):
    got = []
    calls, _ = _main_with(monkeypatch, tmp_path, "-40", process="ss", at_once_calls=got)
    assert [c[0] for c in calls] == [4e9, 3e9, 5e9]
    assert got == [{0: "before"}, None, {1: "end"}]
    got = []
    _main_with(monkeypatch, tmp_path, "105", process="ss", at_once_calls=got)
    assert got == [None, None, {0: "before", 1: "before"}]
    for process, temp in (("tt", "25"), ("tt", "-40"), ("tt", "105"), ("ff", "-40"), ("ff", "105")):
        got = []
        _main_with(monkeypatch, tmp_path, temp, process=process, at_once_calls=got)
        assert got == [None, None, None], (process, temp)


def test_the_first_code_shifts_above_25_c_by_process():
    tt, ff, ss = (1.0, 1.0), (0.90, 0.95), (1.10, 1.05)
    # 105 C: the codes of the bench's own correction on ring5 (fine 656 at tt, 319 at ff)
    code = fll.first_code(4e9, *tt, "tt", 105.0)
    assert code == pytest.approx(dc.predicted_code(4e9, *tt) + 87.8, abs=1e-9)
    assert fll.step_codes(dc.split_code(code)[1])[0] == 656 and dc.split_code(code)[0] == 2
    code = fll.first_code(4e9, *ff, "ff", 105.0)
    assert dc.split_code(code)[0] == 4 and fll.step_codes(dc.split_code(code)[1])[0] == 319
    # in proportion above 25 C: half the shift at 65 C; more capacitance hot (the ring runs faster)
    assert fll.first_code(4e9, *tt, "tt", 65.0) - dc.predicted_code(4e9, *tt) == pytest.approx(43.9, abs=1e-9)
    # none at or below 25 C, none at ss: the design's line as it was
    for process, rc, temp in (("tt", tt, 25.0), ("tt", tt, -40.0), ("ff", ff, -40.0), ("ss", ss, 105.0), ("ss", ss, -40.0)):
        assert fll.first_code(4e9, *rc, process, temp) == dc.predicted_code(4e9, *rc)


def test_the_corner_own_temperature_from_the_limits(tmp_path):
    assert [fll.corner_own_temperature(c) for c in ("tt", "ss", "ff")] == [25.0, 105.0, -40.0]
    with pytest.raises(dc.BenchError, match="no temperature of corner 'sf'"):
        fll.corner_own_temperature("sf")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(dc.BenchError):
        fll.corner_own_temperature("tt", garbled)
    no_temp = tmp_path / "no_temp.toml"
    no_temp.write_text('[[corner]]\nname = "tt"\nvdd = 0.7\n')
    with pytest.raises(dc.BenchError):
        fll.corner_own_temperature("tt", no_temp)
    with pytest.raises(dc.BenchError):
        fll.corner_own_temperature("tt", tmp_path / "missing.toml")


def square_wave(stop_s, f_hz, vdd, step=2e-12, load_s=None):
    """A run's waves as dco_closed.simulate returns them: p0 a square wave at f_hz, the rest flat;
    the bank's latched bits low, fine bit 6's rising at load_s (when given)."""
    t = np.arange(0.0, stop_s + step / 2, step)
    wave = {"time": t, "v(p0)": np.where((t * f_hz) % 1.0 < 0.5, vdd, 0.0), "v(vctrl)": np.full_like(t, 0.37),
            "v(vs)": np.full_like(t, 0.134)}
    wave |= {vector: np.zeros_like(t) for vector in dc.LATCHED}
    if load_s is not None:
        wave["v(xcsw.qfine6)"] = np.clip((t - load_s) / 20e-12 + 0.5, 0.0, 1.0) * vdd
    return wave | {vector: np.full_like(t, 1e-4) for vector in dc.BLOCKS.values()}


def test_load_time_reads_the_latched_bit_at_mid_swing():
    wave = square_wave(20e-9, 4e9, 0.7, load_s=11.2e-9)
    assert dc.load_time(wave, 6, 10e-9, 0.7) == pytest.approx(11.2e-9, abs=1e-13)
    # falling too: prop's latch high until 13.5 ns
    t = wave["time"]
    wave["v(xcsw.qprop)"] = np.where(t < 13.5e-9, 0.7, 0.0)
    assert dc.load_time(wave, "prop", 10e-9, 0.7) == pytest.approx(13.5e-9, abs=3e-12)
    # a change before after_s is not this step's
    with pytest.raises(dc.BenchError):
        dc.load_time(wave, 6, 12e-9, 0.7)
    # a bit that never changes: the bank took no code
    with pytest.raises(dc.BenchError):
        dc.load_time(wave, 5, 10e-9, 0.7)
    with pytest.raises(dc.BenchError):
        dc.load_time(wave, 6, 25e-9, 0.7)
    with pytest.raises(KeyError):
        dc.load_time({"time": t}, 6, 10e-9, 0.7)


def test_run_point_stops_a_mode_at_its_step_and_settles_a_mode_longer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    asked = []

    def simulate(name, title, param_lines, runs, stops):
        asked.append((name, runs, stops))
        # the bank takes the stepped bit 1.2 ns after its code line's edge
        return [square_wave(stop, 4e9, 0.7, load_s=float(run[0]["t_s1"]) + 1.2e-9) for run, stop in zip(runs, stops)]

    monkeypatch.setattr(dc, "simulate", simulate)
    start = {"vctrl": 0.37, "vs": {0: 0.134, 1: 0.16}}
    base, stepped, out = fll.run_point(4e9, 2, 685, start, fll.MODES, {0: fll.RETRY_MORE_S}, {1: 0.0})
    name, runs, stops = asked[0]
    assert (base, stepped) == (653, 717) and name == "fll_4000mhz_b2_f653"
    assert stops == pytest.approx([fll.T_STEP_S[0] + fll.RETRY_MORE_S + fll.T_AFTER_S[0], fll.T_STEP_S[1]], abs=1e-15)
    # the step stays in the low-power run's code sequence, at its time: the run stops there
    assert float(runs[0][0]["t_s1"]) == pytest.approx(fll.T_STEP_S[0] + fll.RETRY_MORE_S, abs=1e-15)
    assert float(runs[1][0]["t_s1"]) == pytest.approx(fll.T_STEP_S[1], abs=1e-15)
    assert out[1][0] is None and out[1][1]["f"] == pytest.approx(4e9, rel=1e-3)
    assert isinstance(out[0][0], fll.fll_fit.FitError)      # no step in a square wave: the fit says so
    fll.run_point(4e9, 2, 685, start, (0,), {0: fll.RETRY_MORE_S}, fll.T_AFTER_RETRY_S, retry=True)
    assert asked[1][0] == "fll_4000mhz_b2_f653_retry"
    assert asked[1][2] == pytest.approx([fll.T_STEP_S[0] + fll.RETRY_MORE_S + fll.T_AFTER_RETRY_S], abs=1e-15)


def test_a_failed_bench_keeps_the_record_of_its_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(dc, "RUNS", [("a.sp", 2, 100, 30.0, 20.5)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dc.failed("fll", "the fit failed", "fll_runs.txt") == 1
    assert capsys.readouterr().err == "fll bench failed: the fit failed\n"
    lines = (tmp_path / "fll_runs.txt").read_text().splitlines()
    assert lines[1] == "a.sp 2 100 30.0 20.5" and lines[2] == "total cpu_s 20.5 wall_s 30.0 runs 1"
    # no run made yet: no record, the same exit
    monkeypatch.setattr(dc, "RUNS", [])
    assert dc.failed("pushing", "no start", "pushing_runs.txt") == 1
    assert not (tmp_path / "pushing_runs.txt").exists()


class _Fit:
    """A stand-in for fll_fit.StepFit: a first-order fit of the given bandwidth."""
    def __init__(self, bw, f0):
        self.order, self.bandwidth_hz, self.bw1_hz, self.f0_hz, self.step_hz = 1, bw, bw, f0, -0.011 * f0
        self.tau_s, self.wn_rad_s, self.zeta = 1 / (2 * np.pi * bw), float("nan"), float("nan")
        self.overshoot, self.residual_hz, self.noise_hz = 0.0, 1e5, 1e5


def _main_with(monkeypatch, tmp_path, temp, drift_at_4ghz=(), process="tt", at_once_calls=None):
    """fll.main with measure and the runs stood in, at process (tt) and temp; returns the measure
    calls (target, longer, to_step), the printed figure's line and fll_bw.txt; at_once_calls, when
    given, gets each call's at_once."""
    for key, value in {"SIGNOFF_RFAC": "1.0", "SIGNOFF_CFAC": "1.0", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": process,
                       "SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(dc, "bias_vsw", lambda: {0: 0.132, 1: 0.158})
    monkeypatch.setattr(dc, "RUNS", [])
    calls = []
    bws = {(4e9, 0): 215e6, (4e9, 1): 114e6, (3e9, 0): 245e6, (3e9, 1): 158e6, (5e9, 0): 148e6, (5e9, 1): 98.6e6}

    def measure(target, band, fine, start, notes, longer=(), unsettled=None, to_step=(), at_once=None):
        calls.append((target, tuple(longer), tuple(to_step)))
        if at_once_calls is not None:
            at_once_calls.append(at_once)
        if target == 4e9:
            unsettled |= set(drift_at_4ghz)
        pre = {"f": target * 1.005, "vctrl": 0.37 + (target - 4e9) * 1e-11, "vs": 0.134,
               "currents": {block: 1e-4 for block in dc.BLOCKS}}
        base = fll.step_codes(fine)[0]
        return base, base + 64, {m: (None if m in to_step else _Fit(bws[(target, m)], target), pre) for m in fll.MODES}

    monkeypatch.setattr(fll, "measure", measure)
    fll.main()
    return calls, (tmp_path / "fll_bw.txt").read_text()


def test_main_runs_the_4ghz_low_power_run_to_its_step_off_the_corners_own_temperature(monkeypatch, tmp_path, capsys):
    calls, bw = _main_with(monkeypatch, tmp_path, "105")
    assert [c[0] for c in calls] == [4e9, 3e9, 5e9] and calls[0][2] == (1,) and calls[1][2] == calls[2][2] == ()
    assert "fll_bw_hz_lp0 2.15e+08" in bw and "fll_bw_hz_lp1" not in bw.replace("# lp1", "")
    assert capsys.readouterr().out == "bw_mhz = 98.600\n"          # the least of 3 and 5 GHz, both modes
    calls, bw = _main_with(monkeypatch, tmp_path, "25")
    assert all(c[2] == () for c in calls)                            # at its own temperature: every step
    assert "fll_bw_hz_lp0 2.15e+08" in bw and "fll_bw_hz_lp1 1.14e+08" in bw


def test_main_settles_a_mode_longer_after_it_was_unsettled_before_its_step(monkeypatch, tmp_path):
    calls, _ = _main_with(monkeypatch, tmp_path, "-40", drift_at_4ghz=(0,))
    assert [c[1] for c in calls] == [(), (0,), (0,)]
    calls, _ = _main_with(monkeypatch, tmp_path, "-40")
    assert [c[1] for c in calls] == [(), (), ()]
    record = (tmp_path / "fll_record.txt").read_text()
    assert "4.0 GHz lp 1: band 2 fine 568, 4.02000 GHz" in record and "run to its step only" in record
