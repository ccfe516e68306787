"""Tests of scripts/readme_table.py on the hand-written run of tests/cases/readme_table/ (a max row,
a min row that misses, a two-sided row, a row whose limit is 0 and a row with no value), margins to
1e-9: the margin's sign at a max and a min limit, the nearer side of a two-sided limit with unequal
values in both orders, and a missing or garbled input, which must fail and write nothing."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import readme_table as rt  # noqa: E402
import wires2x  # noqa: E402

CASES = ROOT / "tests" / "cases" / "readme_table"
CONFIG = CASES / "config.toml"
RUN = CASES / "run"


def cells(lines):
    return {line.split(" | ")[0].lstrip("| "): [c.strip() for c in line.strip("|").split("|")] for line in lines[2:]}


@pytest.fixture(scope="module")
def rows():
    return cells(rt.table_lines(RUN, CONFIG, ROOT))


def test_header_is_signoffs_and_the_margins(rows):
    lines = rt.table_lines(RUN, CONFIG, ROOT)
    assert lines[0] == "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin | Margin % |"
    assert len(lines) == 2 + 5


@pytest.mark.parametrize("about, margin, pct", [
    ("lowest frequency (transistors)", 0.1, "3.33 %"),      # at most 3, worst 2.9 (ss, second)
    ("highest frequency (transistors)", -0.2, "-4 %"),      # at least 5, worst 4.8 (tt, first): missed
    ("duty cycle (transistors)", 0.5, "0.909 %"),           # 54.5 is 0.5 under 55, 46 is 1.0 over 45
])
def test_least_margin_and_its_share(rows, about, margin, pct):
    line = rows[about]
    assert float(line[8]) == pytest.approx(margin, rel=0, abs=1e-9)
    assert line[9] == pct


def test_zero_limit_has_no_percent_and_no_value_has_no_margin(rows):
    assert rows["cases missed (transistors)"][8:] == ["0", ""]
    assert rows["a row with no value (transistors)"][8:] == ["", ""]


@pytest.mark.parametrize("found", [[(54.5, "tt"), (45.2, "ss")], [(45.2, "ss"), (54.5, "tt")]])
def test_two_sided_nearer_side_in_both_orders(found):
    row = wires2x.Row("duty", "blk.duty_pct", "%", min=45.0, max=55.0)
    margin, pct = rt.least_margin(row, found)
    assert float(margin) == pytest.approx(0.2, rel=0, abs=1e-9)   # 45.2 - 45, not 55 - 54.5
    assert pct == "0.444 %"


def test_replace_table_keeps_the_text_around_it():
    lines = rt.table_lines(RUN, CONFIG, ROOT)
    text = "# Results\n\nCopied:\n\n| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|\n| a | b | c | d | e | f | g | h |\n\nAfter.\n"
    out = rt.replace_table(text, lines)
    assert out.startswith("# Results\n\nCopied:\n\n| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Margin | Margin % |")
    assert out.endswith("\n\nAfter.\n")
    assert rt.replace_table(out, lines) == out       # a table with the margins is found again


@pytest.mark.parametrize("text", ["no table here\n",
                                  "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n\n"
                                  "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n"])
def test_readme_without_one_table_fails(tmp_path, text):
    readme = tmp_path / "README.md"
    readme.write_text(text)
    assert rt.main(["--run", str(RUN), "--config", str(CONFIG), "--readme", str(readme)]) == 2
    assert readme.read_text() == text


def test_missing_table_fails(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "table.md").unlink()
    assert rt.main(["--run", str(run), "--config", str(CONFIG)]) == 2
    assert "table" in capsys.readouterr().err


def test_garbled_limit_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    path = run / "spec" / "table.md"
    path.write_text(path.read_text().replace("at most 3 |", "below 3 |"))
    assert rt.main(["--run", str(run), "--config", str(CONFIG)]) == 2


def test_garbled_value_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("low,ss,2.9,", "low,ss,two,"))
    assert rt.main(["--run", str(run), "--config", str(CONFIG)]) == 2
