"""Tests of the divider bench's runs (benches/divider.py), with ngspice replaced by a stand-in that
writes each run's data file from the deck it was given: the run lengths, the ratio codes against
cells/divider.sp, the deck's fields, the order of the runs, and the bench's end on good data, on a
wrong ratio, on a too small step that ngspice ends with exit code 0, and on a missing file."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import divider_count  # noqa: E402
import spice_run  # noqa: E402


def test_run_lengths_are_known_answers():
    assert divider.run_cycles(12, "2.7e9") == 55
    assert divider.run_cycles(20, "2.7e9") == 87
    assert divider.run_cycles(12, "5.5e9") == 55
    assert divider.run_cycles(20, "5.5e9") == 87
    # a second run, of a run that counted fewer than three intervals: 5 N + 7
    assert divider.run_cycles(12, "5.5e9", long=True) == 67
    assert divider.run_cycles(20, "2.7e9", long=True) == 107
    # six significant digits, as the deck's own $&tstop gave them
    assert divider.stop_s(12, "5.5e9") == pytest.approx(55 / 5.5e9, rel=1e-5)
    assert divider.stop_s(12, "5.5e9", long=True) == pytest.approx(67 / 5.5e9, rel=1e-5)
    assert f"{divider.stop_s(12, '2.7e9'):.6g}" == "2.03704e-08"
    with pytest.raises(divider.BenchError, match="no run length"):
        divider.run_cycles(12, "4e9")


def test_every_run_holds_three_intervals_after_the_latest_start_seen():
    # with the bench's wire loads the last counted edge came by 4 N + 6.05 input cycles (5.5 GHz,
    # ss): a first run holds it with most of a cycle to spare; with every wire load doubled the
    # last counted edge reached its full swing at most 4 N + latest[N] input cycles in at 5.5 GHz
    # (tt, ss, ff; the start-up edge 9.9 to 18.1 cycles in): the second run holds it with a cycle
    # to spare
    latest = {12: 14.13, 14: 15.99, 16: 10.13, 18: 18.13, 20: 14.14}
    for n in divider_count.RATIOS:
        for f in divider_count.FREQUENCIES:
            assert divider.run_cycles(n, f) >= 4 * n + 6.05 + 0.9
            assert divider.run_cycles(n, f, long=True) >= latest[n] + 4 * n + 1


def test_ratio_codes_are_those_of_cells_divider():
    text = (ROOT / "cells" / "divider.sp").read_text()
    table = {int(m[1]): tuple(int(x) for x in m.groups()[1:5])
             for m in re.finditer(r"(?m)^\*\s+(1[2-9]|20)\s+([01])\s+([01])\s+([01])\s+([01])\s*$", text)}
    assert table == divider.CODES
    # and with the deck template's own table (N nsel3 nsel2 nsel1 nsel0)
    deck_table = {int(m[1]): tuple(int(x) for x in m.groups()[1:5])
                  for m in re.finditer(r"(?m)^\*\s+(1[2-9]|20)\s+([01])\s+([01])\s+([01])\s+([01])\s*$",
                                       divider.TEMPLATE.read_text())}
    assert deck_table == divider.CODES


def test_runs_are_every_ratio_at_both_frequencies_longest_first():
    runs = divider.runs()
    assert sorted(runs) == sorted((n, f) for n in divider_count.RATIOS for f in divider_count.FREQUENCIES)
    cycles = [divider.run_cycles(*run) for run in runs]
    assert cycles == sorted(cycles, reverse=True) and runs[0] == (20, "2.7e9") and runs[-1] == (12, "5.5e9")


def test_the_deck_fills_every_field_with_the_run_s_code():
    text = divider.deck(20, "5.5e9", "/h/header.spice", "/n/cells.spice")
    assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
    assert f'.include "{ROOT}/cells/divider.sp"' in text
    # N = 20: nsel3 0, nsel2 0, nsel1 1, nsel0 0
    assert ".param fin=5.5e9 ns0=0 ns1=1 ns2=0 ns3=0" in text
    assert "tran 1p 1.58182e-08 0 10p uic" in text
    assert "let stop = 0 * time + 1.58182e-08" in text and "wrdata div_n20_f5.5e9.txt v(clk) v(fb) stop" in text
    # the second run writes the same data file, for 5 N + 7 cycles
    long = divider.deck(20, "5.5e9", "/h/header.spice", "/n/cells.spice", long=True)
    assert "tran 1p 1.94545e-08 0 10p uic" in long and "wrdata div_n20_f5.5e9.txt v(clk) v(fb) stop" in long
    assert not re.search(r"@[A-Z0-9_]+@", text)
    text = divider.deck(14, "2.7e9", "h", "n")
    assert ".param fin=2.7e9 ns0=1 ns1=1 ns2=0 ns3=1" in text and "tran 1p 2.33333e-08 0 10p uic" in text


def test_the_deck_fails_on_a_template_field_missing_or_left_over(tmp_path):
    text = divider.TEMPLATE.read_text()
    missing = tmp_path / "missing.sp"
    missing.write_text(text.replace("@TSTOP@", "1n"))
    with pytest.raises(divider.BenchError, match="no field @TSTOP@"):
        divider.deck(12, "2.7e9", "h", "n", missing)
    extra = tmp_path / "extra.sp"
    extra.write_text(text + "* @SEED@\n")
    with pytest.raises(divider.BenchError, match="does not fill"):
        divider.deck(12, "2.7e9", "h", "n", extra)


# ---- the bench with a stand-in for ngspice ----

DT = 2.5e-12


def wave(t, rises, width, vdd):
    """0 to vdd pulses of the given width from each rise, 15 ps edges."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / 15e-12, 0, 1) * np.clip((r + width - t) / 15e-12 + 1, 0, 1))
    return v * vdd


def fake_data(deck_text, folder, vdd, wrong=None, start=None):
    """The data file that the deck names: the clock at fin and fb every N clock cycles (or every
    wrong[N] cycles), starting with a glitch and a start-up edge (3 input cycles in, or start[fin
    text] cycles), up to the deck's stop time."""
    fin = float(re.search(r"\.param fin=(\S+)", deck_text)[1])
    code = tuple(int(re.search(rf"ns{k}=(\d)", deck_text)[1]) for k in (3, 2, 1, 0))
    n = {v: k for k, v in divider.CODES.items()}[code]
    stop = float(re.search(r"tran 1p (\S+) ", deck_text)[1])
    data = re.search(r"wrdata (\S+)", deck_text)[1]
    period = 1 / fin
    t = np.arange(0, stop + DT / 2, DT)
    clk = wave(t, [k * period for k in range(1, int(stop * fin) + 1)], period / 2, vdd)
    step = (wrong or {}).get(n, n)
    first = (start or {}).get(re.search(r"\.param fin=(\S+)", deck_text)[1], 3.0)
    fb_rises = [0.2 * period, first * period] + [first * period + k * step * period for k in range(1, 40)]
    fb = wave(t, [r for r in fb_rises if r < stop - 2 * period], 2 * period, vdd)
    rows = np.column_stack([t, clk, fb, np.full(t.size, t[-1])])
    np.savetxt(folder / data, rows, fmt="%.9e", header="time v(clk) v(fb) stop", comments="")


def bench(tmp_path, monkeypatch, capsys, wrong=None, log_text="", skip=None, start=None):
    folder = tmp_path / "run"
    folder.mkdir()
    for key, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice",
                       "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(key, str(value))
    started = []

    def ngspice(path, log, about=None, bench=None, cwd=None, timeout_s=None):
        text = Path(path).read_text()
        started.append(Path(path).name)
        if skip is None or skip not in Path(path).name:
            fake_data(text, Path(cwd), 0.7, wrong, start)
        return spice_run.Run(Path(path).name, log_text, log_text, "", 0, 1.0, 2.0)

    monkeypatch.setattr(divider.spice_run, "ngspice", ngspice)
    monkeypatch.setattr(divider, "RUNS", [])
    divider.main()
    return folder, started, capsys.readouterr().out.splitlines()


def test_the_bench_counts_every_run_and_keeps_its_record(tmp_path, monkeypatch, capsys):
    # one run at a time, so that the order of the starts is the bench's own (with three at once the
    # stand-in's threads append in whichever order the scheduler gives)
    monkeypatch.setattr(divider, "PARALLEL", 1)
    folder, started, lines = bench(tmp_path, monkeypatch, capsys)
    assert lines[-1] == "wrong_ratios = 0"
    assert started == [f"div_n{n}_f{f}.sp" for n, f in divider.runs()]
    assert len(started) == 10 and started[0] == "div_n20_f2.7e9.sp"
    assert sum(": exact: " in line for line in lines) == 10
    # N = 12 at 2.7 GHz: 55 cycles, kept edges from cycle 15 on: three intervals
    assert "divider N 12 at 2.7 GHz: exact: 3 intervals of 12" in "\n".join(lines)
    record = (folder / "divider_runs.txt").read_text().splitlines()
    assert len(record) >= 12 and record[-1].startswith("total cpu_s 20.0 wall_s 10.0 runs 10")


def test_the_bench_counts_a_wrong_ratio(tmp_path, monkeypatch, capsys):
    _, _, lines = bench(tmp_path, monkeypatch, capsys, wrong={16: 15})
    assert lines[-1] == "wrong_ratios = 1"
    assert sum("WRONG" in line for line in lines) == 2 and all("N 16" in line for line in lines if "WRONG" in line)


def test_the_bench_fails_on_a_too_small_step_with_exit_code_0(tmp_path, monkeypatch, capsys):
    with pytest.raises(divider.BenchError, match="ngspice failed"):
        bench(tmp_path, monkeypatch, capsys, log_text="doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_the_bench_fails_on_a_missing_data_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(divider_count.CountError, match="div_n18_f2.7e9.txt is missing"):
        bench(tmp_path, monkeypatch, capsys, skip="n18_f2.7e9")


def test_a_run_that_counts_too_few_intervals_is_run_again_for_5n_7(tmp_path, monkeypatch, capsys):
    # the start-up edge 10 input cycles in at 5.5 GHz: in 4 N + 7 cycles the fourth edge after it
    # (10 + 4 N) lies past the stand-in's last edge (before stop - 2 cycles), so two intervals;
    # every 5.5 GHz run is run again for 5 N + 7, which holds three, and the ratios are exact
    monkeypatch.setattr(divider, "PARALLEL", 1)
    folder, started, lines = bench(tmp_path, monkeypatch, capsys, start={"5.5e9": 10.0})
    assert lines[-1] == "wrong_ratios = 0"
    assert started == [f"div_n{n}_f{f}.sp" for n, f in divider.runs()] + \
        [f"div_n{n}_f5.5e9_long.sp" for n, f in divider.runs() if f == "5.5e9"]
    assert "divider N 20 at 5.5 GHz: exact: 3 intervals of 20" in "\n".join(lines)
    assert divider_count.read_run(folder / "div_n20_f5.5e9.txt")[3] == pytest.approx(107 / 5.5e9, rel=1e-5)
    assert (folder / "divider_runs.txt").read_text().splitlines()[-1].startswith("total cpu_s 30.0 wall_s 15.0 runs 15")
    # a start-up later still: the second run too counts two intervals, and every ratio is wrong
    (tmp_path / "late").mkdir()
    folder, started, lines = bench(tmp_path / "late", monkeypatch, capsys, start={"5.5e9": 30.0})
    assert lines[-1] == "wrong_ratios = 5" and len(started) == 15
    assert "divider N 20 at 5.5 GHz: WRONG: only 2 full intervals" in "\n".join(lines)
