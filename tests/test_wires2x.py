"""Tests of scripts/wires2x.py's tables on the small values.csv files of tests/cases/wires2x/ (a
configuration of two corners with a max, a min, a min+max, a zero-limit, a stretch, a tt-only row,
a row missing at 2x, and rows of a no_corners bench and of no bench). Margins to 1e-9. Further
known answers on rows and values made in the tests: file order kept, base misses outside a row's
corners not listed, a stretch row at its limit met, table cells escaped and at five digits, a
configuration without rows or corners refused, only notes naming `make wires2x` listed."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wires2x as w  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wires2x"
CONFIG = CASES / "config.toml"
AT = (w.AT_NAME, w.AT_VALUE)


@pytest.fixture(scope="module")
def spec():
    return w.read_spec(CONFIG)


@pytest.fixture(scope="module")
def lines(spec):
    base = w.read_values(CASES / "base.csv", spec)
    x2 = w.read_values(CASES / "x2.csv", spec, AT)
    return {(l.row.name, l.corner): l for l in w.compare(spec, base, x2)}


def test_spec_reads_include_benches_and_corners(spec):
    assert spec.corners == ["tt", "ss"]
    assert spec.repeated == ["blk", "other"]          # lg has no_corners
    assert [r.name for r in spec.rows][:3] == ["low", "high", "spread"]


def test_project_command_takes_every_corner_bearing_bench():
    spec = w.read_spec(ROOT / "signoff" / "oscsampclk.toml")
    command = w.sim_command(spec, "signoff/oscsampclk.toml", 3, "build/wires2x/run")
    benches = command[3:command.index("--corner")]
    assert {"tuning", "pushing", "fll", "divider", "offset", "model", "loop"} <= set(benches)
    assert "logic" not in benches
    assert command[:3] == ["signoff", "sim", "signoff/oscsampclk.toml"]
    assert command[command.index("--corner") + 1] == "tt,ss,ff"
    assert command[command.index("--at") + 1] == "cwire=0.3e-15"
    assert command[-4:] == ["-j", "3", "--out", "build/wires2x/run"]


def test_max_row_worst_of_two_values_in_both_orders(lines):
    # base tt: 2.8 then 2.9 (the worst second); 2x tt: 2.95 then 2.7 (the worst first)
    l = lines[("low", "tt")]
    assert l.base[:2] == (2.9, "temp=105") and l.base[2] == pytest.approx(0.1, abs=1e-9)
    assert l.x2[:2] == (2.95, "temp=-40") and l.x2[2] == pytest.approx(0.05, abs=1e-9)
    step, pct = l.moved
    assert step == pytest.approx(-0.05, abs=1e-9) and pct == pytest.approx(-0.05 / 3 * 100, abs=1e-9)
    assert l.status == "met"


def test_worst_picks_least_margin_whatever_the_order(spec):
    row = next(r for r in spec.rows if r.name == "spread")      # min -20, max 20
    a, b = (19.0, "temp=-40"), (-5.0, "temp=105")
    assert w.worst(row, [a, b])[:2] == a and w.worst(row, [b, a])[:2] == a
    assert w.worst(row, [a, b])[3] == 20.0
    low = next(r for r in spec.rows if r.name == "high")          # min 5
    assert w.worst(low, [(5.1, "x"), (6.0, "y")])[0] == 5.1 and w.worst(low, [(6.0, "y"), (5.1, "x")])[0] == 5.1
    assert w.worst(low, []) is None


def test_min_row_fails_at_2x(lines):
    l = lines[("high", "tt")]
    assert l.base[2] == pytest.approx(0.5, abs=1e-9) and l.x2[2] == pytest.approx(-0.1, abs=1e-9)
    assert l.moved[0] == pytest.approx(-0.6, abs=1e-9) and l.moved[1] == pytest.approx(-12.0, abs=1e-9)
    assert l.status == "FAILED"


def test_min_max_row_margin_to_the_nearest_limit(lines):
    l = lines[("spread", "tt")]                  # 15 -> 5 below max 20; -18 -> 2 above min -20
    assert (l.base[2], l.base[3]) == (pytest.approx(5.0), 20.0)
    assert (l.x2[2], l.x2[3]) == (pytest.approx(2.0), -20.0)
    assert l.moved[1] == pytest.approx(-3.0 / 20 * 100, abs=1e-9)


def test_zero_limit_has_no_percent(lines):
    l = lines[("wrong", "tt")]
    assert l.x2[2] == -1 and l.status == "FAILED"
    assert l.moved == (-1, None)
    assert w._margin(l.x2) == "-1"


def test_stretch_row_missed_is_not_a_failure(spec):
    body, lines = w.tables(spec, w.read_values(CASES / "base.csv", spec), w.read_values(CASES / "x2.csv", spec, AT))
    failed = body.split("## What failed at 2x")[1].split("##")[0]
    assert "dream" not in failed and "high at tt" in failed and "wrong at tt" in failed
    assert "dream at tt" in body.split("## Stretch rows missed at 2x")[1].split("##")[0]
    dream = next(l for l in lines if (l.row.name, l.corner) == ("dream", "tt"))
    assert dream.status == "missed (stretch)"


def test_row_missing_at_2x_says_no_figure(spec, lines):
    l = lines[("crashy", "ss")]
    assert l.x2 is None and l.status == "no figure" and l.moved == (None, None)
    body, _ = w.tables(spec, w.read_values(CASES / "base.csv", spec), w.read_values(CASES / "x2.csv", spec, AT))
    assert "- crashy at ss (bench other): no figure" in body
    assert "| crashy | other.x_mv | min 1 | mV | binding | ss | 2 | 1 (100 %) | no figure |" in body


def test_row_outside_its_corners_is_shown_not_failed(lines):
    l = lines[("power", "ss")]
    assert not l.judged and l.base is None and l.x2[0] == 12
    assert l.status == "missed (row judged at tt only)"


def test_rows_not_repeated_are_listed_with_the_reason(spec):
    body, lines = w.tables(spec, w.read_values(CASES / "base.csv", spec), w.read_values(CASES / "x2.csv", spec, AT))
    assert {l.row.name for l in lines} == {"low", "high", "spread", "wrong", "dream", "crashy", "power"}
    rest = body.split("## Rows not repeated at 2x")[1]
    assert "bench lg has no_corners" in rest and "no [[bench]] flow" in rest


def _write(tmp_path, text, name="v.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


HEAD = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("text, words", [
    (HEAD + "low,tt temp=-40,2.8,GHz\n", "fields"),                        # a short line
    (HEAD + "low,tt temp=-40,2.8,GHz,configured,x\n", "fields"),           # a long line
    ("row,where,value,netlist\nlow,tt,2.8,configured\n", "first line"),    # a column missing
    ("", "first line"),                                                    # an empty file
    (HEAD + "low,tt,2.8x,GHz,configured\n", "not a number"),
    (HEAD + "low,tt,nan,GHz,configured\n", "not finite"),
    (HEAD + "nosuch,tt,1,GHz,configured\n", "not in the specification"),
    (HEAD + "low,tt,2.8,MHz,configured\n", "unit"),
    (HEAD + "low,zz,2.8,GHz,configured\n", "no corner"),
    (HEAD + "low,tt cwire=3e-16,2.8,GHz,configured\n", "a 2x run"),       # a 2x file given as base
])
def test_garbled_base_fails(tmp_path, spec, text, words):
    with pytest.raises(w.Wires2xError, match=words):
        w.read_values(_write(tmp_path, text), spec)


def test_2x_file_must_carry_the_doubled_load(tmp_path, spec):
    with pytest.raises(w.Wires2xError, match="does not carry"):
        w.read_values(_write(tmp_path, HEAD + "low,tt temp=-40,2.8,GHz,configured\n"), spec, AT)
    with pytest.raises(w.Wires2xError, match="does not carry"):
        w.read_values(_write(tmp_path, HEAD + "low,tt cwire=1.5e-16,2.8,GHz,configured\n"), spec, AT)


def test_missing_file_fails(tmp_path, spec):
    with pytest.raises(w.Wires2xError, match="can't read"):
        w.read_values(tmp_path / "none.csv", spec)


def _doc_args(tmp_path, *extra):
    out = tmp_path / "run"
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "values.csv").write_text((CASES / "x2.csv").read_text())
    Path(f"{out}.json").write_text(json.dumps({
        "command": "signoff sim c blk other --corner tt,ss --at cwire=0.3e-15 -j 2 --out run", "benches": ["blk", "other"], "corners": ["tt", "ss"],
        "jobs": 2, "out": str(out), "commit": "abc123 + uncommitted changes", "commit_end": "abc123 + uncommitted changes",
        "started": "2025-01-02 03:04 UTC", "ended": "2025-01-02 05:06 UTC", "exit": 1, "wall_minutes": 122.0}))
    return ["doc", "--config", str(CONFIG), "--base", str(CASES / "base.csv"), "--out", str(out),
            "--doc", str(tmp_path / "wires2x.md"), *extra]


def test_doc_refuses_without_base_commit_and_date(tmp_path, capsys):
    args = _doc_args(tmp_path, "--base-date", "2025-01-01")
    assert w.main(args) == 2
    assert not (tmp_path / "wires2x.md").exists()
    assert "commit and date" in capsys.readouterr().err
    assert w.main(_doc_args(tmp_path / "b", "--base-commit", "def456")) == 2


def test_doc_names_both_runs_and_fails_on_a_missing_figure(tmp_path):
    code = w.main(_doc_args(tmp_path, "--base-commit", "def456", "--base-date", "2025-01-01 10:00 UTC"))
    assert code == 1                                   # crashy has no figure at ss at 2x
    doc = (tmp_path / "wires2x.md").read_text()
    assert doc.startswith("# Doubled wire loads")
    assert "Generated by scripts/wires2x.py" in doc
    assert "| commit | def456 | abc123 + uncommitted changes |" in doc
    assert "| date | 2025-01-01 10:00 UTC | 2025-01-02 03:04 UTC to 2025-01-02 05:06 UTC |" in doc
    assert "`signoff run signoff/oscsampclk.toml`" in doc and "--at cwire=0.3e-15" in doc
    assert "signoff sim exited 1" in doc


def _git(repo, *words):
    subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *words], cwd=repo, check=True, capture_output=True)


def test_tree_state_marks_tracked_changes_only(tmp_path):
    _git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("1\n")
    _git(tmp_path, "add", "a.txt")
    _git(tmp_path, "commit", "-q", "-m", "one")
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=tmp_path, capture_output=True, text=True).stdout.strip()
    assert w.tree_state(tmp_path) == head
    (tmp_path / "new.txt").write_text("untracked\n")
    assert w.tree_state(tmp_path) == head
    (tmp_path / "a.txt").write_text("2\n")
    assert w.tree_state(tmp_path) == head + " + uncommitted changes"


def test_run_checks_the_base_before_it_starts_the_run(tmp_path, monkeypatch, capsys):
    def no_run(*args, **kwargs):
        raise AssertionError(f"ran {args}")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(w.subprocess, "run", no_run)
    common = ["run", "--config", str(CONFIG), "--out", str(tmp_path / "run"), "--doc", str(tmp_path / "d.md")]
    assert w.main(common + ["--base", str(CASES / "base.csv")]) == 2                       # no commit, no date
    assert w.main(common + ["--base", str(tmp_path / "none.csv"), "--base-commit", "c", "--base-date", "d"]) == 2
    assert "can't read" in capsys.readouterr().err
    assert not (tmp_path / "d.md").exists()


def test_command_refuses_when_the_doubled_load_is_not_twice_the_corners(spec):
    assert w.sim_command(spec, "c.toml", 1, "o")[3:5] == ["blk", "other"]
    other = w.Spec(spec.rows, spec.corners, spec.benches, {"tt": 0.15e-15, "ss": 0.2e-15})
    with pytest.raises(w.Wires2xError, match="not twice"):
        w.sim_command(other, "c.toml", 1, "o")


# ---- the loop bench's measured fine gain (loop_preset.txt) ----

PRESET_TT = ("corner tt: band 2 fine 598 rband 1 vctrl 0.3652 V vs 0.1401 V kdco 0.705 MHz/LSB reference delay "
             "1.2345 ns first acting edge 4\n")
PRESET_SS = ("corner ss: band 1 fine 516 rband 1 vctrl 0.4012 V vs 0.1388 V kdco 0.612 MHz/LSB reference delay "
             "1.5 ns first acting edge 4\n")


def _run_folder(root, texts):
    for corner, text in texts.items():
        folder = root / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "loop_preset.txt").write_text(text)
    return root


def test_loop_gains_reads_each_corner(tmp_path):
    run = _run_folder(tmp_path / "run", {"tt": PRESET_TT, "ss_cwire": PRESET_SS})
    gains = w.loop_gains(run)
    assert gains == {"tt": (2, 598, 0.705), "ss": (1, 516, 0.612)}
    assert w.loop_gains(tmp_path / "none") == {}


def test_loop_gains_read_the_preset_line_beside_the_preset_phase_line(tmp_path):
    # benches/loop.py writes the preset-phase run's period on a second line
    second = "preset-phase run: ADC clock period 249.9772 ps at the preset (prop 1) from 12 to 22 ns\n"
    run = _run_folder(tmp_path / "run", {"tt": PRESET_TT + second})
    assert w.loop_gains(run) == {"tt": (2, 598, 0.705)}
    for bad in (second + PRESET_TT, PRESET_TT + second + second, PRESET_TT + "a line of its own\n"):
        other = _run_folder(tmp_path / f"bad{len(bad)}{bad[:3]}", {"tt": bad})
        with pytest.raises(w.Wires2xError):
            w.loop_gains(other)


def test_gains_section_moves_in_both_orders(tmp_path):
    # 0.705 -> 0.6345 is -10 %; the other way round +11.1 %: the move is against the base
    lower = w.gains_section(["tt"], {"tt": (2, 598, 0.705)}, {"tt": (2, 600, 0.6345)})
    higher = w.gains_section(["tt"], {"tt": (2, 600, 0.6345)}, {"tt": (2, 598, 0.705)})
    assert "| tt | 2 / 598 | 0.705 | 2 / 600 | 0.6345 | -10.0 % |" in lower
    assert "+11.1 %" in higher
    missing = w.gains_section(["tt", "ss"], {"tt": (2, 598, 0.705)}, {})
    assert missing.count("no loop_preset.txt") == 3 and "%" not in missing.split("\n")[-2]


@pytest.mark.parametrize("text", [
    "corner tt: band 2 fine 598 rband 1 vctrl 0.3652 V\n",                 # no kdco
    "corner tt: band two fine 598 kdco 0.705 MHz/LSB\n",                    # garbled number
    PRESET_TT + PRESET_TT,                                                   # two lines
    "",                                                                      # empty
])
def test_loop_gains_rejects_garbled_files(tmp_path, text):
    run = _run_folder(tmp_path / "run", {"tt": text})
    with pytest.raises(w.Wires2xError):
        w.loop_gains(run)


def test_loop_gains_rejects_a_corner_twice(tmp_path):
    run = _run_folder(tmp_path / "run", {"tt": PRESET_TT, "tt2": PRESET_TT})
    with pytest.raises(w.Wires2xError, match="second preset"):
        w.loop_gains(run)


# ---- the failure notes that name the repeat ----

def test_failure_notes_lists_only_notes_naming_the_repeat(tmp_path):
    notes = tmp_path / "docs" / "failures"
    notes.mkdir(parents=True)
    (notes / "b.md").write_text("# Second\n\nSeen in make wires2x at ss.\n")
    (notes / "a.md").write_text("# First one\n\n`make wires2x` read 5.\n")
    (notes / "c.md").write_text("# Other\n\nNothing about the repeat.\n")
    assert w.failure_notes(tmp_path) == [("docs/failures/a.md", "First one"), ("docs/failures/b.md", "Second")]
    section = w.notes_section(w.failure_notes(tmp_path))
    assert "- docs/failures/a.md: First one" in section and "c.md" not in section
    assert "- none" in w.notes_section([])


def test_failure_notes_rejects_a_note_without_its_title(tmp_path):
    notes = tmp_path / "docs" / "failures"
    notes.mkdir(parents=True)
    (notes / "a.md").write_text("make wires2x without a title line\n")
    with pytest.raises(w.Wires2xError, match="title"):
        w.failure_notes(tmp_path)


# ---- each rule at its limit, on rows and values made here ----

def test_worst_of_equal_margins_is_the_first_in_file_order():
    row = w.Row("r", "blk.r_ghz", "GHz", max=3.0)
    assert w.worst(row, [(2.5, "temp=-40"), (2.5, "temp=105")])[1] == "temp=-40"
    assert w.worst(row, [(2.5, "temp=105"), (2.5, "temp=-40")])[1] == "temp=105"


def test_a_margin_of_zero_is_met():
    row = w.Row("r", "blk.r_ghz", "GHz", max=3.0)
    line = w.Line(row, "tt", True, None, w.worst(row, [(3.0, "")]))
    assert line.x2[2] == 0 and line.status == "met"
    line = w.Line(row, "tt", True, None, w.worst(row, [(3.0 + 1e-9, "")]))
    assert line.status == "FAILED"


def test_the_move_is_in_percent_of_the_limit_the_2x_margin_is_measured_to():
    # limits -10 and 40: the base 30 lies 10 below 40, the 2x -8 lies 2 above -10
    row = w.Row("r", "blk.r_mv", "mV", min=-10.0, max=40.0)
    line = w.Line(row, "tt", True, w.worst(row, [(30.0, "")]), w.worst(row, [(-8.0, "")]))
    assert line.base[3] == 40.0 and line.x2[3] == -10.0
    step, pct = line.moved
    assert step == pytest.approx(-8.0, abs=1e-12) and pct == pytest.approx(-80.0, abs=1e-9)


def small_spec(rows, benches=None):
    return w.Spec(rows, ["tt", "ss"], benches or {"blk": ""}, {"tt": 0.15e-15, "ss": 0.15e-15})


def test_stretch_and_base_lists_take_the_judged_binding_rows_only():
    stretch = w.Row("dream", "blk.dream_ps", "ps", max=1.0, stretch=True, corners=["tt"])
    binding = w.Row("low", "blk.low_ghz", "GHz", max=3.0)
    spec = small_spec([stretch, binding])
    base = {("dream", "tt"): [(1.5, "")], ("dream", "ss"): [(1.5, "")], ("low", "tt"): [(3.5, "")], ("low", "ss"): [(2.0, "")]}
    x2 = {("dream", "tt"): [(0.5, "")], ("dream", "ss"): [(2.0, "")], ("low", "tt"): [(2.0, "")], ("low", "ss"): [(2.0, "")]}
    body, _ = w.tables(spec, base, x2)
    section = lambda title: body.split(f"## {title}")[1].split("##")[0]  # noqa: E731
    assert "dream" not in section("Stretch rows missed at 2x")          # missed at ss only, judged at tt
    base_missed = section("Binding rows already missed in the base run")
    assert "- low at tt: 3.5 GHz" in base_missed and "dream" not in base_missed
    x2["dream", "tt"] = [(1.2, "")]                     # missed where it is judged: listed
    body, _ = w.tables(spec, base, x2)
    assert "- dream at tt: 1.2 ps against max 1" in section("Stretch rows missed at 2x")


def test_a_row_not_repeated_shows_its_worst_over_every_corner():
    row = w.Row("slack", "lg.slack_ns", "ns", min=0.0)
    spec = small_spec([w.Row("low", "blk.low_ghz", "GHz", max=3.0), row], {"blk": "", "lg": "one run"})
    base = {("slack", "tt"): [(0.5, "")], ("slack", "ss"): [(-0.25, "")]}
    body, _ = w.tables(spec, base, {})
    assert "| slack | lg.slack_ns | min 0 | ns | bench lg has no_corners | -0.25 | -0.25 |" in body


def test_an_unjudged_row_without_a_figure_at_2x_does_not_fail_the_doc(tmp_path):
    args = _doc_args(tmp_path, "--base-commit", "def456", "--base-date", "2025-01-01 10:00 UTC")
    values = tmp_path / "run" / "spec" / "values.csv"
    lines = [l for l in values.read_text().splitlines() if not l.startswith("power,ss ")]
    values.write_text("\n".join(lines + ["crashy,ss cwire=3e-16,2.0,mV,configured"]) + "\n")
    assert w.main(args) == 0                           # power is judged at tt only


def test_a_configuration_that_includes_itself_or_has_an_empty_reason_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('include = "c.toml"\n')
    with pytest.raises(w.Wires2xError, match="includes itself"):
        w.read_spec(config, tmp_path)
    limits = (CASES / "limits.toml").read_text()
    (tmp_path / "limits.toml").write_text(limits)
    config.write_text('include = "limits.toml"\n[[bench]]\nname = "blk"\ncommand = "true"\nno_corners = " "\n')
    with pytest.raises(w.Wires2xError, match="empty no_corners"):
        w.read_spec(config, tmp_path)


# ---- known answers typed in here, on inputs made in the tests ----

def test_values_keep_the_file_order_and_equal_margins_pick_the_first_line(tmp_path, spec):
    text = HEAD + "low,tt temp=105,2.5,GHz,configured\nlow,tt temp=-40,2.5,GHz,configured\nlow,tt temp=25,2.0,GHz,configured\n"
    values = w.read_values(_write(tmp_path, text), spec)
    assert values[("low", "tt")] == [(2.5, "temp=105"), (2.5, "temp=-40"), (2.0, "temp=25")]
    row = next(r for r in spec.rows if r.name == "low")
    assert w.worst(row, values[("low", "tt")])[:2] == (2.5, "temp=105")
    x2 = HEAD + "low,tt cwire=3e-16 temp=-40,2.5,GHz,configured\nlow,tt temp=105 cwire=3e-16,2.5,GHz,configured\n"
    assert w.read_values(_write(tmp_path, x2, "x2.csv"), spec, AT)[("low", "tt")] == [(2.5, "temp=-40"), (2.5, "temp=105")]


def test_a_row_missed_in_the_base_run_outside_its_corners_is_not_listed():
    power = w.Row("power", "blk.power_mw", "mW", max=10.0, corners=["tt"])
    spec = small_spec([power])
    base = {("power", "tt"): [(8.0, "")], ("power", "ss"): [(12.0, "")]}     # 12 > 10 at ss only
    body, _ = w.tables(spec, base, {("power", "tt"): [(9.0, "")]})
    assert "- none" in body.split("## Binding rows already missed in the base run")[1].split("##")[0]
    base["power", "tt"] = [(10.5, "")]
    body, _ = w.tables(spec, base, {("power", "tt"): [(9.0, "")]})
    listed = body.split("## Binding rows already missed in the base run")[1].split("##")[0]
    assert "- power at tt: 10.5 mW against max 10" in listed and "at ss" not in listed


def test_a_stretch_row_at_its_limit_is_met_not_missed():
    dream = w.Row("dream", "blk.dream_ps", "ps", max=1.0, stretch=True)
    spec = small_spec([dream])
    body, lines = w.tables(spec, {}, {("dream", "tt"): [(1.0, "")], ("dream", "ss"): [(1.25, "")]})
    stretch = body.split("## Stretch rows missed at 2x")[1].split("##")[0]
    assert "dream at ss: 1.25 ps" in stretch and "dream at tt" not in stretch
    assert [l.status for l in lines] == ["met (stretch)", "missed (stretch)"]


def test_table_cells_escape_a_bar_and_give_five_digits(tmp_path):
    row = w.Row("r", "blk.r_ghz", "GHz", max=3.0)
    spec = small_spec([row])
    body, _ = w.tables(spec, {("r", "tt"): [(2.718281, "mode=a|b")]}, {("r", "tt"): [(1.2345678, "")]})
    line = next(l for l in body.splitlines() if l.startswith("| r | ") and "| tt |" in l)
    assert r"2.7183 (mode=a\|b)" in line and "| 1.2346 |" in line
    assert "| 0.28172 (9.39 %) |" in line                 # 3 - 2.718281, in % of 3
    assert "| 1.7654 (58.8 %) |" in line                  # 3 - 1.2345678
    assert w._cell("a|b|c") == r"a\|b\|c" and w._num(123456.0) == "1.2346e+05" and w._num(None) == ""


def test_a_configuration_without_corners_or_rows_fails(tmp_path):
    (tmp_path / "rows.toml").write_text('[[spec]]\nname = "low"\nfigure = "blk.f_ghz"\nmax = 3.0\nunit = "GHz"\n')
    with pytest.raises(w.Wires2xError, match="no \\[\\[spec\\]\\] rows or no \\[\\[corner\\]\\]"):
        w.read_spec(tmp_path / "rows.toml", tmp_path)
    (tmp_path / "corners.toml").write_text('[[corner]]\nname = "tt"\nparams = { cwire = 0.15e-15 }\n')
    with pytest.raises(w.Wires2xError, match="no \\[\\[spec\\]\\] rows or no \\[\\[corner\\]\\]"):
        w.read_spec(tmp_path / "corners.toml", tmp_path)
    (tmp_path / "both.toml").write_text('include = ["rows.toml", "corners.toml"]\n')
    spec = w.read_spec(tmp_path / "both.toml", tmp_path)
    assert [r.name for r in spec.rows] == ["low"] and spec.corners == ["tt"] and spec.cwire == {"tt": 0.15e-15}


def test_failure_notes_need_the_make_target_named(tmp_path):
    notes = tmp_path / "docs" / "failures"
    notes.mkdir(parents=True)
    (notes / "a.md").write_text("# Doc only\n\nSee docs/wires2x.md and scripts/wires2x.py.\n")
    (notes / "b.md").write_text("# Target\n\nRun again with make wires2x.\n")
    assert w.failure_notes(tmp_path) == [("docs/failures/b.md", "Target")]


def test_at_token_reads_a_setting_and_nothing_else():
    assert w._at_token("cwire=3e-16") == ("cwire", 3e-16)
    assert w._at_token("mode=fast") == ("mode", "fast")
    assert w._at_token("temp") is None


def test_command_refuses_a_configuration_with_no_corner_bearing_bench(spec):
    only_lg = w.Spec(spec.rows, spec.corners, {"lg": "one run"}, spec.cwire)
    with pytest.raises(w.Wires2xError, match="no \\[\\[bench\\]\\] without no_corners"):
        w.sim_command(only_lg, "c.toml", 1, "o")


def test_loop_gains_read_the_loop_bench_s_folders_only(tmp_path):
    run = _run_folder(tmp_path / "run", {"tt": PRESET_TT})
    other = run / "spec" / "ripple" / "ss"
    other.mkdir(parents=True)
    (other / "loop_preset.txt").write_text(PRESET_SS)
    assert w.loop_gains(run) == {"tt": (2, 598, 0.705)}


def test_loop_gains_need_the_gain_in_mhz_a_step(tmp_path):
    run = _run_folder(tmp_path / "run", {"tt": PRESET_TT.replace("0.705 MHz/LSB", "0.705 GHz/LSB")})
    with pytest.raises(w.Wires2xError, match="not a loop bench preset line"):
        w.loop_gains(run)


def test_an_unjudged_corner_of_the_base_run_says_not_run(spec):
    body, _ = w.tables(spec, w.read_values(CASES / "base.csv", spec), w.read_values(CASES / "x2.csv", spec, AT))
    assert ("| power | blk.power_mw | max 10 | mW | binding | ss | not run (row judged at tt only) |  | 12 | -2 (-20 %) "
            "|  | missed (row judged at tt only) |") in body
    assert body.endswith("\nno_corners of bench lg: one run covers every corner itself\n")


def test_doc_says_when_the_tree_changed_during_the_run_and_reads_both_runs_gains(tmp_path):
    args = _doc_args(tmp_path, "--base-commit", "def456", "--base-date", "2025-01-01 10:00 UTC")
    record = tmp_path / "run.json"
    provenance = json.loads(record.read_text())
    # the base run's own folder: RUN/spec/values.csv and RUN/spec/loop/<corner>/loop_preset.txt
    base = _run_folder(tmp_path / "base", {"tt": PRESET_TT})
    (base / "spec" / "values.csv").write_text((CASES / "base.csv").read_text())
    _run_folder(tmp_path / "run", {"tt": PRESET_TT.replace("kdco 0.705", "kdco 0.6345")})
    args[args.index("--base") + 1] = str(base / "spec" / "values.csv")
    assert w.main(args) == 1
    doc = (tmp_path / "wires2x.md").read_text()
    assert "The tree changed while it ran" not in doc
    assert "| tt | 2 / 598 | 0.705 | 2 / 598 | 0.6345 | -10.0 % |" in doc
    assert "| ss | no loop_preset.txt |  | no loop_preset.txt |  |  |" in doc
    record.write_text(json.dumps(provenance | {"commit_end": "fed987"}))
    assert w.main(args) == 1
    assert "The tree changed while it ran: at its end fed987." in (tmp_path / "wires2x.md").read_text()


def test_doc_refuses_a_garbled_record_of_the_run(tmp_path, capsys):
    args = _doc_args(tmp_path, "--base-commit", "def456", "--base-date", "2025-01-01 10:00 UTC")
    (tmp_path / "run.json").write_text('{"command": ')
    assert w.main(args) == 2
    assert "can't read the 2x run's record" in capsys.readouterr().err and not (tmp_path / "wires2x.md").exists()


def _run_args(tmp_path):
    return ["run", "--config", str(CONFIG), "--base", str(CASES / "base.csv"), "--base-commit", "def456",
            "--base-date", "2025-01-01 10:00 UTC", "--out", str(tmp_path / "run"), "--doc", str(tmp_path / "d.md"), "-j", "2"]


def test_run_must_start_at_the_project_s_root(tmp_path, monkeypatch, capsys):
    def no_run(*args, **kwargs):
        raise AssertionError(f"ran {args}")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(w.subprocess, "run", no_run)
    assert w.main(_run_args(tmp_path)) == 2
    assert "from the project's root" in capsys.readouterr().err


@pytest.mark.parametrize("leaves_values", [True, False])
def test_run_runs_signoff_sim_once_records_it_and_writes_the_doc(tmp_path, monkeypatch, capsys, leaves_values):
    calls = []

    def sim(command, **kwargs):
        calls.append(command)
        if leaves_values:
            (tmp_path / "run" / "spec").mkdir(parents=True)
            (tmp_path / "run" / "spec" / "values.csv").write_text((CASES / "x2.csv").read_text())
        return subprocess.CompletedProcess(command, 0 if leaves_values else 3)

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(w, "tree_state", lambda root=ROOT: "abc123")
    monkeypatch.setattr(w.subprocess, "run", sim)
    code = w.main(_run_args(tmp_path))
    assert calls == [["signoff", "sim", str(CONFIG), "blk", "other", "--corner", "tt,ss", "--at", "cwire=0.3e-15",
                      "-j", "2", "--out", str(tmp_path / "run")]]
    record = json.loads((tmp_path / "run.json").read_text())
    assert record["exit"] == (0 if leaves_values else 3) and record["commit"] == record["commit_end"] == "abc123"
    if leaves_values:
        assert code == 1                                   # crashy has no figure at ss at 2x
        assert "signoff sim exited 0" in (tmp_path / "d.md").read_text()
    else:
        assert code == 2 and "signoff sim exited 3 and left no" in capsys.readouterr().err
        assert not (tmp_path / "d.md").exists()
