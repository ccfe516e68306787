"""Tests of the parameter generator (model/make_params.py) on run folders written here with
periods chosen by formula, so that every parameter has a closed-form answer.

The tuning tables (lp 0, prop 0): band b at fine code c and temperature T has the period
    P(b, c, T) = 190 + 15 b + 0.02 c + K (T - 25) ps,   K = 0.01 ps/C,
so tfine = 0.02 ps a code at every band and temperature, and 4 GHz (250 ps) lies in band 3 at code
750 at 25 C. At band 3 (the only band with lp 1 rows): lp 1 is lp 0 times 1.01 at fine 0 and 1.02
at fine 1023; prop 1 adds 0.03 / 0.05 ps (lp 0) and 0.04 / 0.08 ps (lp 1) at fine 0 / 1023.
The frequencies are written to full double precision, so the answers hold to ~1e-12 relative."""

import json
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, make_params  # noqa: E402

FINE = 1023
K = 0.01
B4 = 3


def period(b, c, t, lp=0, prop=0):
    base = 190 + 15 * b + 0.02 * c + K * (t - 25)
    if lp == 1:
        base *= 1.01 + 0.01 * c / FINE
    if prop:
        add = {0: (0.03, 0.05), 1: (0.04, 0.08)}[lp]
        base += add[0] + (add[1] - add[0]) * c / FINE
    return base


def tuning_rows(t, typical=(25, 233.0, 253.0)):
    rows = []
    if typical:
        ttyp, p0, p1 = typical
        rows += [("typical", ttyp, 0, 2, 0, 0, p0), ("typical", ttyp, 0, 2, FINE, 0, p1)]
    rows += [("corner", t, 0, b, c, 0, period(b, c, t)) for b in range(8) for c in (0, FINE)]
    rows += [("corner", t, lp, B4, c, prop, period(B4, c, t, lp, prop))
             for lp in (0, 1) for prop in (0, 1) for c in (0, FINE) if (lp, prop) != (0, 0)]
    return rows


def write_table(folder, rows, temp=None, header=True):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["which,temp_c,lp,band,fine,prop,f_hz,vctrl_v"]
    lines += [f"{w},{t:g},{lp},{b},{c},{p},{1e12 / per!r},0.37" if isinstance(per, float) else
              f"{w},{t:g},{lp},{b},{c},{p},{per},0.37" for w, t, lp, b, c, p, per in rows]
    (folder / "dco_table.csv").write_text("\n".join(lines) + "\n")
    if header:
        (folder / "header.spice").write_text("* test input\n" + (f".temp {temp:g}\n" if temp is not None else "")
                                              + ".param vdd=0.7\n")


def tree(tmp_path, corner="tt", tuning_temps=(-40, 105), fll=(9.0e7, 5.5e7), base="oscsampclk", typical=None,
         bump=None):
    """A build tree with the four benches' run folders at one corner; bump {temp: ps} adds to every
    corner period of the run at that temperature (off the line in temperature)."""
    spec = tmp_path / "build" / base / "spec"
    for t in tuning_temps:
        rows = tuning_rows(t) if typical is None else tuning_rows(t, typical)
        extra = (bump or {}).get(t, 0.0)
        rows = [r[:6] + (r[6] + extra,) if r[0] == "corner" else r for r in rows]
        write_table(spec / "tuning" / f"{corner}_temp_{t:g}", rows, t)
    for bench, name, text in (
            ("fll", "fll_bw.txt", f"fll_bw_hz_lp0 {fll[0]!r}\nfll_bw_hz_lp1 {fll[1]!r}\n"),
            ("offset", "offset_meta.txt", "pfd_offset_ps 1.25\npfd_meta_ps 0.4\n"),
            ("model", "model_figures.json", json.dumps({"band": 3, "div_delay_ps": 31.5,
                                                        "lp0": {"jitter_ref_ps": 1.07, "tprop_ps": 9.0},
                                                        "lp1": {"jitter_ref_ps": 1.3, "tprop_ps": 9.0}}))):
        folder = spec / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
        (folder / "header.spice").write_text(".temp 25\n")
    return tmp_path / "build"


@pytest.fixture(autouse=True)
def inside(tmp_path, monkeypatch):
    monkeypatch.setattr(make_params, "ROOT", tmp_path)


def expected(t, typical_at_band2=None):
    """The closed-form parameters at temperature t."""
    out = {}
    for b in range(8):
        out[f"t0_ps_lp0_band{b}"] = period(b, 0, t)
        out[f"tfine_ps_lp0_band{b}"] = 0.02
        p0 = period(b, 0, t) * 1.01
        p1 = period(b, FINE, t) * 1.02
        out[f"t0_ps_lp1_band{b}"] = p0
        out[f"tfine_ps_lp1_band{b}"] = (p1 - p0) / FINE
    w = (250 - period(B4, 0, t)) / 0.02 / FINE           # the 4 GHz code of band 3, over 1023
    out["tprop_ps_lp0"] = 0.03 + 0.02 * w
    out["tprop_ps_lp1"] = 0.04 + 0.04 * w
    if typical_at_band2:
        out["t0_ps_lp0_band2"], out["tfine_ps_lp0_band2"] = typical_at_band2
    return out


def check(values, want):
    for key, v in want.items():
        assert values[key] == pytest.approx(v, rel=1e-9, abs=0), key


@pytest.mark.parametrize("corner, temps, at", [("ss", (105,), 105), ("ff", (-40,), -40), ("tt", (-40, 105), 25),
                                               ("tt", (105, 0, 60), 25), ("ss", (-40, 25, 105), 105)])
def test_closed_form_at_the_run_or_between_two_runs(tmp_path, corner, temps, at):
    values, notes, _ = make_params.generate(corner, tree(tmp_path, corner, temps, typical=False))
    want = expected(at)
    check(values, want)
    assert values["tfine_ps_lp0_band0"] == pytest.approx(0.02, rel=1e-9, abs=0)     # 1023 codes, not 1024
    assert values["fll_bw_hz_lp0"] == 9.0e7 and values["fll_bw_hz_lp1"] == 5.5e7
    assert values["pfd_offset_ps"] == 1.25 and values["pfd_meta_ps"] == 0.4
    assert values["jitter_ref_ps_lp0"] == 1.07 and values["jitter_ref_ps_lp1"] == 1.3
    assert values["div_delay_ps"] == 31.5
    assert values["temp_c"] == at
    assert any("interpolated" in n for n in notes) == (at not in temps)


def test_interpolation_weights_the_nearer_run(tmp_path):
    # runs at 0 and 100 C for tt (25 C): a quarter of the way, not three quarters
    build = tree(tmp_path, "tt", (0, 100), typical=False)
    values, _, _ = make_params.generate("tt", build)
    assert values["t0_ps_lp0_band0"] == pytest.approx(190.0, rel=1e-12, abs=0)
    # the period is linear in T, so a run pair away from 25 C in either order gives 190 too
    shutil.rmtree(build)
    values, _, _ = make_params.generate("tt", tree(tmp_path, "tt", (100, -50), typical=False))
    assert values["t0_ps_lp0_band0"] == pytest.approx(190.0, rel=1e-12, abs=0)


def test_interpolation_takes_the_two_runs_either_side(tmp_path):
    # runs at 0, 50 and 105 C (their folders sort as 0, 105, 50) with the 105 C run 1 ps off the
    # line: 25 C lies between 0 and 50, so the 105 C run plays no part
    build = tree(tmp_path, "tt", (0, 50, 105), typical=False, bump={105: 1.0})
    values, _, _ = make_params.generate("tt", build)
    assert values["t0_ps_lp0_band0"] == pytest.approx(190.0, rel=1e-12, abs=0)
    assert values["t0_ps_lp0_band7"] == pytest.approx(period(7, 0, 25), rel=1e-12, abs=0)


@pytest.mark.parametrize("corner, temps", [("ff", (25, 105)), ("ss", (-40, 25)), ("tt", (30, 60)), ("tt", (-40, 0))])
def test_no_extrapolation_outside_the_runs(tmp_path, corner, temps):
    with pytest.raises(make_params.GenError, match="do not bracket"):
        make_params.generate(corner, tree(tmp_path, corner, temps, typical=False))


def test_the_typical_rows_give_band_2_at_tt_only_and_only_at_25_c(tmp_path):
    typical = (25, 233.0, 253.0)
    values, notes, _ = make_params.generate("tt", tree(tmp_path, "tt", (25,), typical=typical))
    check(values, expected(25, typical_at_band2=(233.0, 20.0 / FINE)))
    assert any("typical rows" in n for n in notes)
    shutil.rmtree(tmp_path / "build")
    values, _, _ = make_params.generate("tt", tree(tmp_path, "tt", (25,), typical=(30, 233.0, 253.0)))
    check(values, expected(25))                                  # at 30 C: not this corner
    shutil.rmtree(tmp_path / "build")
    values, _, _ = make_params.generate("ss", tree(tmp_path, "ss", (105,), typical=typical))
    check(values, expected(105))                                 # not at ss


def test_the_signoff_runs_folder_before_signoff_sims(tmp_path):
    tree(tmp_path, "tt", (25,), fll=(1.0e8, 6.0e7), base="oscsampclk.sim.fll")
    # the sim tree is laid out as build/oscsampclk.sim.fll/spec/<bench>/...: only its fll counts
    build = tree(tmp_path, "tt", (25,))
    values, _, sources = make_params.generate("tt", build)
    assert values["fll_bw_hz_lp0"] == 9.0e7
    shutil.rmtree(build / "oscsampclk/spec/fll")
    values, _, sources = make_params.generate("tt", build)
    assert values["fll_bw_hz_lp0"] == 1.0e8 and values["fll_bw_hz_lp1"] == 6.0e7
    assert any("oscsampclk.sim.fll" in s for s in sources)


def test_the_block_benches_tprop_is_kept_over_the_model_benchs(tmp_path):
    values, _, _ = make_params.generate("tt", tree(tmp_path, "tt", (25,), typical=False))
    assert values["tprop_ps_lp0"] < 1 and values["tprop_ps_lp1"] < 1     # not the model's 9.0


def damage_table(build, edit, folder="tuning/tt_temp_-40"):
    path = build / "oscsampclk/spec" / folder / "dco_table.csv"
    path.write_text(edit(path.read_text()))


def first_row_of_band(text, band, fine=0, lp=0, prop=0):
    return next(l for l in text.splitlines() if l.startswith(f"corner,-40,{lp},{band},{fine},{prop},"))


@pytest.mark.parametrize("name, edit, match", [
    ("zero frequency", lambda t: t.replace(first_row_of_band(t, 5), "corner,-40,0,5,0,0,0,0.37"), "non-positive"),
    ("negative frequency", lambda t: t.replace(first_row_of_band(t, 5), "corner,-40,0,5,0,0,-4e9,0.37"), "non-positive"),
    ("a band's end missing", lambda t: t.replace(first_row_of_band(t, 6, FINE) + "\n", ""), "band 6"),
    ("a repeated row", lambda t: t + "corner,-40,0,4,0,0,3.9e9,0.37\n", "twice"),
    ("a repeated row, same value", lambda t: t + first_row_of_band(t, 4) + "\n", "twice"),
    ("lp 1 rows at two bands", lambda t: t + "corner,-40,1,5,0,0,3.9e9,0.37\n", "not one 4 GHz band"),
    ("no lp 1 rows", lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("corner,-40,1,")) + "\n",
     "not one 4 GHz band"),
    ("a prop row missing", lambda t: t.replace(first_row_of_band(t, B4, FINE, 1, 1) + "\n", ""), "lacks"),
    ("garbled code", lambda t: t.replace(first_row_of_band(t, 2), "corner,-40,0,2,zero,0,4e9,0.37"), "is garbled"),
    ("a column missing", lambda t: t.replace("which,temp_c,lp,", "which,temp_c,"), "lacks the columns"),
    ("no rows", lambda t: t.splitlines()[0] + "\n", "no row"),
])
def test_a_garbled_tuning_table_fails(tmp_path, name, edit, match):
    build = tree(tmp_path, "tt", (-40, 105), typical=False)
    damage_table(build, edit)
    with pytest.raises(make_params.GenError, match=match):
        make_params.generate("tt", build)


@pytest.mark.parametrize("header", ["missing", "no .temp", "commented .temp"])
def test_a_run_folder_without_its_temperature_fails(tmp_path, header):
    # one run at 25 C that lacks its .temp: never read as 25 C
    build = tree(tmp_path, "tt", (25,), typical=False)
    path = build / "oscsampclk/spec/tuning/tt_temp_25/header.spice"
    if header == "missing":
        path.unlink()
    else:
        path.write_text("* test input\n" + ("* .temp 25\n" if header.startswith("commented") else "") + ".param vdd=0.7\n")
    with pytest.raises(make_params.GenError, match=r"the run folder's temperature is unknown|holds no \.temp"):
        make_params.generate("tt", build)


@pytest.mark.parametrize("bench, name, text, match", [
    ("fll", "fll_bw.txt", "fll_bw_hz_lp0 9e7\n", "lacks fll_bw_hz_lp1"),
    ("fll", "fll_bw.txt", "fll_bw_hz_lp0 9e7\nfll_bw_hz_lp1 nan\n", "not finite"),
    ("fll", "fll_bw.txt", "fll_bw_hz_lp0 9e7\nfll_bw_hz_lp1 fast\n", "not a number"),
    ("fll", "fll_bw.txt", "fll_bw_hz_lp0 9e7\nfll_bw_hz_lp1 5e7\nfll_bw_hz_lp0 8e7\n", "twice"),
    ("fll", "fll_bw.txt", "fll_bw_hz_lp0\nfll_bw_hz_lp1 5e7\n", "not `key value"),
    ("offset", "offset_meta.txt", "pfd_offset_ps 1.25\n", "lacks pfd_meta_ps"),
    ("model", "model_figures.json", "{\"lp0\": {\"jitter_ref_ps\": 1}}", "lacks lp1.jitter_ref_ps"),
    ("model", "model_figures.json", "{\"lp0\": ", "not JSON"),
])
def test_a_garbled_figure_file_fails(tmp_path, bench, name, text, match):
    build = tree(tmp_path, "tt", (25,), typical=False)
    (build / "oscsampclk/spec" / bench / "tt" / name).write_text(text)
    with pytest.raises(make_params.GenError, match=match):
        make_params.generate("tt", build)


@pytest.mark.parametrize("bench, name", [("fll", "fll_bw.txt"), ("offset", "offset_meta.txt")])
def test_a_run_folder_without_its_figure_file_fails_naming_it(tmp_path, bench, name):
    # a bench that stopped before it wrote its figures leaves its folder without the file
    build = tree(tmp_path, "tt", (25,), typical=False)
    (build / "oscsampclk/spec" / bench / "tt" / name).unlink()
    with pytest.raises(make_params.GenError, match=rf"{name} is missing"):
        make_params.generate("tt", build)


def test_main_writes_a_file_that_the_model_reads_and_fails_on_a_missing_corner(tmp_path):
    build = tree(tmp_path, "ss", (105,), typical=False)
    out = tmp_path / "params"
    assert make_params.main(["--corner", "ss", "--build", str(build), "--out", str(out)]) == 0
    p = loop.read_params(out / "ss.txt")
    assert p["corner"] == "ss" and p["t0_ps_lp0_band7"] == pytest.approx(period(7, 0, 105), rel=1e-6, abs=0)
    assert make_params.main(["--corner", "ss", "--corner", "tt", "--build", str(build), "--out", str(out)]) == 1
    assert not (out / "tt.txt").exists()


# ---- the prop step where 4 GHz lies past an end of its band, the typical rows off tt, folder names ----

@pytest.mark.parametrize("shift, lp0, lp1", [
    (20.0, 0.03, 0.04),     # band 3 starts at 255 ps at 25 C: 4 GHz (250 ps) lies below fine 0, the fine 0 step
    (-20.0, 0.05, 0.08),    # band 3 ends at 235.46 ps: 4 GHz lies past fine 1023, the fine 1023 step
])
def test_the_prop_step_is_taken_at_the_nearer_end_when_4_ghz_is_outside_the_band(tmp_path, shift, lp0, lp1):
    # every corner period of the one 25 C run moved by the same amount: the prop steps (differences) stay
    # 0.03 / 0.05 ps (lp 0) and 0.04 / 0.08 ps (lp 1) at fine 0 / 1023, typed in from the table's rule above
    build = tree(tmp_path, "tt", (25,), typical=False, bump={25: shift})
    values, _, _ = make_params.generate("tt", build)
    assert values["tprop_ps_lp0"] == pytest.approx(lp0, rel=1e-9, abs=0)
    assert values["tprop_ps_lp1"] == pytest.approx(lp1, rel=1e-9, abs=0)
    assert values["t0_ps_lp0_band3"] == pytest.approx(235.0 + shift, rel=1e-12, abs=0)


def test_the_typical_rows_are_not_taken_off_tt_even_at_the_corners_temperature(tmp_path):
    # typical rows at 105 C in an ss table: they are the tt corner's, so band 2 stays the ss run's
    values, notes, _ = make_params.generate("ss", tree(tmp_path, "ss", (105,), typical=(105, 233.0, 253.0)))
    assert values["t0_ps_lp0_band2"] == pytest.approx(190 + 30 + 0.8, rel=1e-12, abs=0)    # period(2, 0, 105)
    assert values["tfine_ps_lp0_band2"] == pytest.approx(0.02, rel=1e-9, abs=0)
    assert not any("typical rows" in n for n in notes)


@pytest.mark.parametrize("name", ["ttx_temp_25", "tts", "ttff_temp_25"])
def test_a_folder_of_another_corner_name_that_starts_with_the_corners_is_not_read(tmp_path, name):
    # a run folder whose name begins with tt but is not tt's: its table is garbage and must not be read
    build = tree(tmp_path, "tt", (25,), typical=False)
    other = build / "oscsampclk/spec/tuning" / name
    other.mkdir()
    (other / "dco_table.csv").write_text("which,temp_c,lp,band,fine,prop,f_hz,vctrl_v\ncorner,25,0,0,0,0,oops,0\n")
    (other / "header.spice").write_text(".temp 25\n")
    values, _, sources = make_params.generate("tt", build)
    assert values["t0_ps_lp0_band0"] == pytest.approx(190.0, rel=1e-12, abs=0)
    assert not any(name in s for s in sources)


def test_typed_in_known_answers_of_one_run(tmp_path):
    # one run at 105 C (ss) with typed-in periods (the table holds 1e12 / period as f_hz): bands 0..7 at
    # 200, 210, ..., 270 ps at fine 0 and 220.46, ..., 290.46 ps at fine 1023 (0.02 ps a code); lp 1 and
    # prop rows at band 5 only (250 ps at fine 0: 4 GHz at code 0 exactly, so the prop step is fine 0's).
    folder = tmp_path / "build/oscsampclk/spec/tuning/ss"
    periods = {0: (200.0, 220.46), 1: (210.0, 230.46), 2: (220.0, 240.46), 3: (230.0, 250.46),
               4: (240.0, 260.46), 5: (250.0, 270.46), 6: (260.0, 280.46), 7: (270.0, 290.46)}
    rows = [("corner", 105, 0, b, c, 0, p) for b, (p0, p1) in periods.items() for c, p in ((0, p0), (FINE, p1))]
    rows += [("corner", 105, 0, 5, 0, 1, 250.5), ("corner", 105, 0, 5, FINE, 1, 271.46),
             ("corner", 105, 1, 5, 0, 0, 255.0), ("corner", 105, 1, 5, FINE, 0, 276.46),
             ("corner", 105, 1, 5, 0, 1, 256.0), ("corner", 105, 1, 5, FINE, 1, 278.46)]
    write_table(folder, rows, 105)
    build = tree(tmp_path / "other", "ss", (), typical=False)        # the fll, offset and model folders
    shutil.copytree(build / "oscsampclk/spec", tmp_path / "build/oscsampclk/spec", dirs_exist_ok=True)
    values, _, _ = make_params.generate("ss", tmp_path / "build")
    assert values["t0_ps_lp0_band0"] == pytest.approx(200.0, rel=1e-12, abs=0)
    assert values["t0_ps_lp0_band7"] == pytest.approx(270.0, rel=1e-12, abs=0)
    assert values["tfine_ps_lp0_band6"] == pytest.approx(0.02, rel=1e-9, abs=0)
    assert values["tprop_ps_lp0"] == pytest.approx(0.5, rel=1e-9, abs=0)           # 250.5 - 250 at fine 0
    assert values["tprop_ps_lp1"] == pytest.approx(1.0, rel=1e-9, abs=0)           # 256 - 255 at fine 0
    assert values["t0_ps_lp1_band5"] == pytest.approx(255.0, rel=1e-12, abs=0)
    assert values["tfine_ps_lp1_band5"] == pytest.approx(21.46 / FINE, rel=1e-9, abs=0)
    # band 1 in lp 1: lp 0's ends times band 5's ratios 255/250 = 1.02 (fine 0) and 276.46/270.46 (fine 1023)
    assert values["t0_ps_lp1_band1"] == pytest.approx(214.2, rel=1e-12, abs=0)
    assert values["tfine_ps_lp1_band1"] == pytest.approx((230.46 * 276.46 / 270.46 - 214.2) / FINE, rel=1e-9, abs=0)


# ---- more garbled inputs, the interpolation's ends, the typical rows' band, paths outside ----

@pytest.mark.parametrize("name, edit, match", [
    ("infinite frequency", lambda t: t.replace(first_row_of_band(t, 5), "corner,-40,0,5,0,0,inf,0.37"), "not finite"),
    ("nan frequency", lambda t: t.replace(first_row_of_band(t, 5), "corner,-40,0,5,0,0,nan,0.37"), "not finite"),
    ("empty frequency", lambda t: t.replace(first_row_of_band(t, 5), "corner,-40,0,5,0,0,,0.37"), "is garbled"),
    ("no f_hz column", lambda t: t.replace(",f_hz,", ",freq,"), "lacks the columns"),
])
def test_more_garbled_tuning_tables_fail(tmp_path, name, edit, match):
    build = tree(tmp_path, "tt", (-40, 105), typical=False)
    damage_table(build, edit)
    with pytest.raises(make_params.GenError, match=match):
        make_params.generate("tt", build)


@pytest.mark.parametrize("missing, match", [("tuning/tt_temp_25/dco_table.csv", "dco_table.csv is missing"),
                                            ("model/tt/model_figures.json", "model_figures.json is missing")])
def test_a_run_folder_without_its_file_fails(tmp_path, missing, match):
    build = tree(tmp_path, "tt", (25,), typical=False)
    (build / "oscsampclk/spec" / missing).unlink()
    with pytest.raises(make_params.GenError, match=match):
        make_params.generate("tt", build)


@pytest.mark.parametrize("text, match", [("pfd_offset_ps nan\npfd_meta_ps 0.4\n", "not finite"),
                                         ("pfd_offset_ps 1.25\npfd_meta_ps slow\n", "not a number")])
def test_a_garbled_offset_figure_fails(tmp_path, text, match):
    build = tree(tmp_path, "tt", (25,), typical=False)
    (build / "oscsampclk/spec/offset/tt/offset_meta.txt").write_text(text)
    with pytest.raises(make_params.GenError, match=match):
        make_params.generate("tt", build)


def test_comment_lines_of_a_figure_file_are_skipped(tmp_path):
    build = tree(tmp_path, "tt", (25,), typical=False)
    (build / "oscsampclk/spec/fll/tt/fll_bw.txt").write_text(
        "# fll bench, a hand-written case\n#\n# fll_bw_hz_lp0 1e6 (a comment, not a figure)\n"
        "fll_bw_hz_lp0 8e7\n\nfll_bw_hz_lp1 4e7\n")
    values, _, _ = make_params.generate("tt", build)
    assert values["fll_bw_hz_lp0"] == 8e7 and values["fll_bw_hz_lp1"] == 4e7


def test_interpolation_at_a_run_and_between_runs_typed_in():
    figs = [{"a": 1.0}, {"a": 3.0}, {"a": 7.0}]
    assert make_params.interpolate(figs, [0, 25, 50], 25) == {"a": 3.0}          # on the middle run
    assert make_params.interpolate(figs, [0, 25, 50], 0) == {"a": 1.0}           # on the coldest
    assert make_params.interpolate(figs, [0, 25, 50], -1e-10) == {"a": 1.0}      # on it within 1e-9 C
    assert make_params.interpolate(figs, [0, 25, 50], 50) == {"a": 7.0}          # on the hottest
    # runs given out of order (50 C: 1, 0 C: 3, 25 C: 7): 40 C lies 15/25 of the way from 25 C's 7 to 50 C's 1
    assert make_params.interpolate(figs, [50, 0, 25], 40) == {"a": pytest.approx(3.4, rel=1e-12)}
    assert make_params.interpolate(figs, [0, 25, 50], -1) is None
    assert make_params.interpolate(figs, [0, 25, 50], 51) is None


def test_the_typical_rows_of_band_2_only_set_band_2(tmp_path):
    # typical rows at band 5 too (other periods): band 2's figures are band 2's typical rows
    build = tree(tmp_path, "tt", (25,), typical=(25, 233.0, 253.0))
    damage_table(build, lambda t: t + f"typical,25,0,5,0,0,{1e12 / 300.0!r},0.37\n"
                                      f"typical,25,0,5,{FINE},0,{1e12 / 330.0!r},0.37\n", folder="tuning/tt_temp_25")
    values, _, _ = make_params.generate("tt", build)
    assert values["t0_ps_lp0_band2"] == pytest.approx(233.0, rel=1e-12, abs=0)
    assert values["tfine_ps_lp0_band2"] == pytest.approx(20.0 / FINE, rel=1e-9, abs=0)
    assert values["t0_ps_lp0_band5"] == pytest.approx(265.0, rel=1e-12, abs=0)        # the corner rows' 190 + 75


def test_a_run_folder_outside_the_project_is_named_by_its_folder(tmp_path, monkeypatch):
    build = tree(tmp_path, "tt", (25,), typical=False)
    monkeypatch.setattr(make_params, "ROOT", tmp_path / "project")
    _, _, sources = make_params.generate("tt", build)
    assert "tuning tuning/tt_temp_25 (a run folder outside the project) (at 25 C)" in sources
    assert str(tmp_path) not in "; ".join(sources)


def test_at_a_corner_run_at_its_own_temperature_the_other_end_is_not_read(tmp_path):
    # ss runs the tuning bench at 105 C (its own) and -40 C; the -40 C run has no lp 1 or prop rows
    # (benches/tuning.py params_read_here), and make_params takes the 105 C run alone
    build = tree(tmp_path, "ss", (-40, 105), typical=False)
    damage_table(build, lambda t: "\n".join(l for l in t.splitlines()
                                            if not (l.startswith("corner,-40,1,") or re.match(r"corner,-40,0,\d,\d+,1,", l)))
                 + "\n", folder="tuning/ss_temp_-40")
    values, _, sources = make_params.generate("ss", build)
    assert values["t0_ps_lp0_band0"] == pytest.approx(period(0, 0, 105), rel=1e-12, abs=0)
    assert any("ss_temp_105" in s and "(at 105 C)" in s for s in sources)
    assert not any("ss_temp_-40" in s for s in sources)
    # tt has no run at its own temperature (25 C): both ends are read, and a table without lp 1
    # rows at either fails as before
    build = tree(tmp_path / "tt", "tt", (-40, 105), typical=False)
    damage_table(build, lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("corner,-40,1,")) + "\n")
    with pytest.raises(make_params.GenError, match="not one 4 GHz band"):
        make_params.generate("tt", build)
