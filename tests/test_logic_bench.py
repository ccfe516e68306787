"""Tests of the logic bench (benches/logic.py) and of the reset test it runs.

- The closing line of tb/tb.sv is read exactly, and a missing, repeated or garbled one fails
  (BenchError), as does a reset test line that is missing or garbled.
- A simulation that exits non-zero or prints no closing line makes the bench exit non-zero with
  no figure (a stand-in for vvp prints what a crashed run would).
- The reset test catches a register without a reset: tests/cases/reset_bug_band_q.patch (a
  deliberate test bug) is applied to a copy of rtl/ (git apply) and the reset test then counts unknown
  output bits; on rtl/ as it stands it counts none. tests/cases/reset_bug_upd.patch (upd, the
  code-update flag, with no reset) is counted as one unknown bit: upd is among the outputs counted.
- Known answers typed in: the three corner files in order and the seed 1; main with no --params
  runs tt, ss and ff once each (vvp -n, the absolute path, +seed=1) and sums 1 + 2 + 0 failures,
  takes the least cases (9) and flag (0); a relative --params path reaches vvp absolute; a build
  that exits 0 and leaves no program, an empty rtl folder, a run past its ten minutes and no
  parameter files at all fail; iverilog is called with -g2012.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from runner_stubs import stalled_child  # noqa: E402

GOOD = """tb: ---- case 1: cold_start_n12 ----
tb: cold_start_n12   pass  N = 12: lock within 16.0 us (5.390 us)  (t = 5.4 us)
tb: missed case: noise_adjust
tb: checks=146 failures=2 cases=10 cal_fail_flagged=1
tb/tb.sv:510: $finish called at 1 (1fs)
"""


def test_closing_line_is_read():
    assert logic.parse_closing(GOOD) == {"checks": 146, "failures": 2, "cases": 10, "cal_fail_flagged": 1}
    assert logic.missed_cases(GOOD) == ["noise_adjust"]


def test_closing_line_zero_failures_is_read():
    text = "tb: checks=9 failures=0 cases=8 cal_fail_flagged=0\n"
    assert logic.parse_closing(text) == {"checks": 9, "failures": 0, "cases": 8, "cal_fail_flagged": 0}


@pytest.mark.parametrize("text", [
    "",                                                                      # nothing printed
    GOOD.replace("tb: checks=146 failures=2 cases=10 cal_fail_flagged=1\n", ""),   # no closing line
    GOOD.replace("failures=2", "failures=x"),                              # garbled number
    GOOD.replace("cases=10 ", ""),                                          # a count missing
    GOOD.replace("cal_fail_flagged=1", "cal_fail_flagged=2"),              # not a 0/1 flag
    GOOD.replace("cal_fail_flagged=1", "cal_fail_flagged=1 extra"),        # trailing words
    GOOD + "tb: checks=146 failures=2 cases=10 cal_fail_flagged=1\n",       # two closing lines
    GOOD.replace("checks=146", "checks=1"),                                 # more failures than checks
])
def test_bad_closing_line_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_closing(text)


def test_reset_line_is_read():
    assert logic.parse_reset("reset_test: 41 output bits checked\nreset_unknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = x\n", "reset_unknown_outputs = 1\nreset_unknown_outputs = 1\n",
                                  "reset_unknown_outputs=1\n"])
def test_bad_reset_line_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def fake_vvp(tmp_path, monkeypatch, stdout, code):
    """vvp replaced by a script that prints stdout and exits with code; the builds are real."""
    script = tmp_path / "bin" / "vvp"
    script.parent.mkdir()
    (tmp_path / "out.txt").write_text(stdout)
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'out.txt'}\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))


def test_crashed_simulation_fails_the_bench(tmp_path, monkeypatch, capsys):
    fake_vvp(tmp_path, monkeypatch, "FATAL: model/rnm/dco_rnm.sv:58: dco_rnm: unknown code\n", 1)
    assert logic.main(["--params", str(ROOT / "tests/cases/params_test.txt")]) != 0
    out = capsys.readouterr()
    assert "failures =" not in out.out and "exited with 1" in out.err


def test_missing_closing_line_fails_the_bench(tmp_path, monkeypatch, capsys):
    fake_vvp(tmp_path, monkeypatch, "tb: ---- case 1: cold_start_n12 ----\n", 0)
    assert logic.main(["--params", str(ROOT / "tests/cases/params_test.txt")]) != 0
    out = capsys.readouterr()
    assert "failures =" not in out.out and "no closing line" in out.err


def test_failing_checks_are_a_figure_not_a_crash(tmp_path, monkeypatch, capsys):
    fake_vvp(tmp_path, monkeypatch, GOOD + "reset_unknown_outputs = 0\n", 0)
    assert logic.main(["--params", str(ROOT / "tests/cases/params_test.txt")]) == 0
    out = capsys.readouterr().out
    assert "failures = 2\n" in out and "cases = 10\n" in out and "cal_fail_flagged = 1\n" in out
    assert "reset_unknown_outputs = 0\n" in out


def two_runs(tmp_path, monkeypatch, outputs):
    """Parameter files whose bench runs print the given outputs: vvp is replaced by a script
    that prints <params file>.out for a bench run (+params=...) and logs its arguments, and runs
    the real vvp for the reset test."""
    real = shutil.which("vvp")
    if real is None:
        pytest.fail("vvp is not on PATH: the reset test cannot run")
    files = []
    for name, text in outputs:
        path = tmp_path / f"{name}.txt"
        path.write_text("corner tt\n")
        Path(f"{path}.out").write_text(text)
        files.append(path)
    script = tmp_path / "bin" / "vvp"
    script.parent.mkdir()
    script.write_text(f"""#!/bin/sh
echo "$@" >> {tmp_path / 'args.log'}
for a in "$@"; do case "$a" in +params=*) cat "${{a#+params=}}.out"; exit 0;; esac; done
exec {real} "$@"
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    return files


RUN_A = "tb: missed case: a_case\ntb: checks=146 failures=2 cases=10 cal_fail_flagged=1\n"
RUN_B = "tb: checks=150 failures=3 cases=8 cal_fail_flagged=0\n"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_over_two_runs_sum_the_failures_and_take_the_least_cases_and_flag(tmp_path, monkeypatch, capsys, order):
    runs = [("a", RUN_A), ("b", RUN_B)]
    files = two_runs(tmp_path, monkeypatch, [runs[k] for k in order])
    assert logic.main(["--params", *map(str, files)]) == 0
    out = capsys.readouterr().out
    assert "failures = 5\n" in out and "cases = 8\n" in out and "cal_fail_flagged = 0\n" in out
    assert "reset_unknown_outputs = 0\n" in out
    assert "missed cases: a_case" in out
    args = (tmp_path / "args.log").read_text().splitlines()
    for path in files:                                       # each file run once, with the seed
        assert sum(f"+params={path} +seed={logic.SEED}" in line for line in args) == 1, args


def test_every_run_must_flag_the_calibration_failure(tmp_path, monkeypatch, capsys):
    files = two_runs(tmp_path, monkeypatch, [("a", RUN_A), ("b", RUN_A.replace("failures=2", "failures=0"))])
    assert logic.main(["--params", *map(str, files)]) == 0
    out = capsys.readouterr().out
    assert "failures = 2\n" in out and "cases = 10\n" in out and "cal_fail_flagged = 1\n" in out


def test_one_bad_run_of_two_fails_the_bench(tmp_path, monkeypatch, capsys):
    files = two_runs(tmp_path, monkeypatch, [("a", RUN_A), ("b", "tb: checks=150 failures=3 cases=8\n")])
    assert logic.main(["--params", *map(str, files)]) != 0
    captured = capsys.readouterr()
    assert "failures =" not in captured.out and "garbled" in captured.err


def test_the_reset_test_runs_on_the_rtl_given(tmp_path, monkeypatch, capsys):
    # the planted reset bug in a copy of rtl/ given with --rtl: the bench's reset test counts it
    patch = ROOT / "tests/cases/reset_bug_band_q.patch"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    done = subprocess.run(["git", "apply", "-p1", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    files = two_runs(tmp_path, monkeypatch, [("a", RUN_A)])
    assert logic.main(["--params", *map(str, files), "--rtl", str(copy / "rtl")]) == 0
    assert "reset_unknown_outputs = 3\n" in capsys.readouterr().out


def test_a_closing_line_inside_other_text_is_read_once():
    text = "  tb: checks=5 failures=1 cases=2 cal_fail_flagged=0  \nnote: tb: checks= printed by a log\n"
    assert logic.parse_closing(text)["failures"] == 1
    assert logic.missed_cases("tb: missed case:  lock_n20 \nxtb: missed case: no\n") == ["lock_n20"]


def test_build_failure_fails_the_bench(tmp_path, monkeypatch, capsys):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "broken.sv").write_text("module oscsampclk_ctrl(; endmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert logic.main(["--params", str(ROOT / "tests/cases/params_test.txt"), "--rtl", str(rtl)]) != 0
    assert "build failed" in capsys.readouterr().err


def test_reset_test_passes_on_the_rtl(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH: the reset test cannot run")
    assert logic.run_reset_test(tmp_path) == 0


def planted_reset_unknowns(tmp_path, patch_name):
    """The reset test's count of unknown output bits on a copy of rtl/ with a planted bug (a patch
    in tests/cases that says it is a deliberate test bug) applied."""
    if shutil.which("git") is None or shutil.which("iverilog") is None:
        pytest.fail("git or iverilog is not on PATH: the planted bug cannot be tried")
    patch = ROOT / "tests/cases" / patch_name
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    # git apply outside a repository applies a plain patch (git is on every machine that clones this)
    done = subprocess.run(["git", "apply", "-p1", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr   # the bug no longer applies: renew the patch
    work = tmp_path / "work"
    work.mkdir()
    return logic.run_reset_test(work, copy / "rtl")


def test_reset_test_catches_a_register_without_reset(tmp_path):
    assert planted_reset_unknowns(tmp_path, "reset_bug_band_q.patch") == 3     # band[2:0] unknown


def test_reset_test_counts_upd(tmp_path):
    assert planted_reset_unknowns(tmp_path, "reset_bug_upd.patch") == 1        # upd unknown


def build_and_run(work, rtl, top, args):
    sources = [*logic.MODELS, *logic.rtl_sources(rtl), top]
    logic.build(work / "x.vvp", sources, work / "build.log")
    done = subprocess.run(["vvp", "-n", str(work / "x.vvp"), *args], capture_output=True, text=True, timeout=300)
    return done


def test_bench_catches_a_wrong_divider_code(tmp_path):
    """A copy of rtl/ whose divider code for N = 12 is N = 14's (tests/cases/ratio_bug_nsel.patch):
    the loop locks 16.7 % fast, and the cold start at N = 12 must fail its frequency check."""
    patch = ROOT / "tests/cases/ratio_bug_nsel.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    done = subprocess.run(["git", "apply", "-p1", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr   # the bug no longer applies: renew the patch
    args = [f"+params={ROOT / 'tests/cases/params_test.txt'}", "+seed=1", "+only=cold_start_n12"]
    done = build_and_run(tmp_path, copy / "rtl", logic.TB, args)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    counts = logic.parse_closing(done.stdout)
    assert counts["cases"] == 1 and counts["failures"] >= 1
    freq = [line for line in done.stdout.splitlines() if "frequency N x 250 MHz" in line]
    assert freq and all(" FAIL " in line for line in freq), freq
    assert logic.missed_cases(done.stdout) == ["cold_start_n12"]


def test_lock_time_prints_five_ratios_and_the_worst(tmp_path):
    args = [f"+params={ROOT / 'tests/cases/params_test.txt'}", "+seed=1"]
    done = build_and_run(tmp_path, ROOT / "rtl", ROOT / "tb/lock_time.sv", args)
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("lock_time_ns ")]
    assert [words[1] for words in lines] == ["N=12", "N=14", "N=16", "N=18", "N=20"], done.stdout
    # every ratio must lock: a ratio that does not is said so, with no figure, and fails this test
    assert all(words[2] != "not_locked" for words in lines), done.stdout
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    worst = max(float(words[2]) for words in lines)
    figure = [line for line in done.stdout.splitlines() if line.startswith("lock_us = ")]
    assert len(figure) == 1 and abs(float(figure[0].split()[2]) - worst / 1000.0) <= 1e-4, figure


def test_parameter_files_chosen(tmp_path, monkeypatch):
    corners = [tmp_path / f"{c}.txt" for c in ("tt", "ss", "ff")]
    monkeypatch.setattr(logic, "CORNER_PARAMS", corners)
    files, note = logic.params_files(None)          # none committed: the test input stands in
    assert files == [logic.TEST_PARAMS] and "hand-written test input" in note
    corners[0].write_text("corner tt\n")
    with pytest.raises(logic.BenchError):            # some corners but not all: fails
        logic.params_files(None)
    for path in corners[1:]:
        path.write_text("corner x\n")
    files, note = logic.params_files(None)
    assert files == corners and "committed" in note


def test_the_record_holds_every_build_and_run_with_its_cpu_seconds(tmp_path, monkeypatch, capsys):
    files = two_runs(tmp_path, monkeypatch, [("a", RUN_A), ("b", RUN_B)])
    assert logic.main(["--params", *map(str, files)]) == 0
    lines = (tmp_path / "work/logic_runs.txt").read_text().splitlines()
    assert lines[0].startswith("run wall_s cpu_s (")
    names = [line.rsplit(" ", 2)[0] for line in lines[1:-1]]
    assert names == ["tb.vvp (iverilog)", "tb_a (vvp)", "tb_b (vvp)", "reset_test.vvp (iverilog)", "reset_test (vvp)"]
    assert lines[-1].startswith("total cpu_s ") and lines[-1].endswith(" runs 5")
    # the figures on stdout are as they were; the progress is on stderr
    captured = capsys.readouterr()
    assert "bench: running" not in captured.out and "logic bench: running tb_a (vvp)" in captured.err


def test_a_failed_run_still_leaves_its_record(tmp_path, monkeypatch, capsys):
    files = two_runs(tmp_path, monkeypatch, [("a", RUN_A), ("b", "tb: checks=150 failures=3 cases=8\n")])
    assert logic.main(["--params", *map(str, files)]) != 0
    text = (tmp_path / "work/logic_runs.txt").read_text()
    assert "tb_b (vvp) " in text and "total cpu_s " in text


# ---- known answers typed in here, on inputs made in the tests ----

def stand_in_tools(tmp_path, monkeypatch, outputs):
    """vvp replaced by a script that logs its arguments and, for a bench run (+params=FILE),
    prints outputs[stem of FILE] and exits 0; the reset test runs the real vvp."""
    real = shutil.which("vvp")
    if real is None:
        pytest.fail("vvp is not on PATH: the reset test cannot run")
    outs = tmp_path / "outs"
    outs.mkdir()
    for stem, text in outputs.items():
        (outs / f"{stem}.out").write_text(text)
    script = tmp_path / "bin" / "vvp"
    script.parent.mkdir()
    script.write_text(f"""#!/bin/sh
printf '%s\n' "$*" >> {tmp_path / 'args.log'}
for a in "$@"; do case "$a" in +params=*) f="${{a#+params=}}"; f="${{f##*/}}"; cat "{outs}/${{f%.txt}}.out"; exit 0;; esac; done
exec {real} "$@"
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    return tmp_path / "args.log"


def test_corner_parameter_files_are_the_three_corners_in_order():
    assert logic.CORNER_PARAMS == [ROOT / "model/params/tt.txt", ROOT / "model/params/ss.txt",
                                   ROOT / "model/params/ff.txt"]
    assert logic.TEST_PARAMS == ROOT / "tests/cases/params_test.txt"
    assert logic.SEED == 1                                  # the bench's fixed seed, typed in


def test_main_without_params_runs_every_committed_corner_once(tmp_path, monkeypatch, capsys):
    # the committed model/params/{tt,ss,ff}.txt; three unequal runs: failures 1 + 2 + 0 = 3, the
    # least cases 9 (ss), the flag 0 because ff did not flag
    if not all(path.exists() for path in logic.CORNER_PARAMS):
        pytest.fail("model/params/<corner>.txt are not all committed")
    log = stand_in_tools(tmp_path, monkeypatch, {
        "tt": "tb: checks=100 failures=1 cases=10 cal_fail_flagged=1\n",
        "ss": "tb: missed case: lock_n20\ntb: checks=101 failures=2 cases=9 cal_fail_flagged=1\n",
        "ff": "tb: checks=102 failures=0 cases=11 cal_fail_flagged=0\n"})
    assert logic.main([]) == 0
    out = capsys.readouterr().out
    assert "every corner's committed model parameters" in out
    assert "logic: tt (model/params/tt.txt): checks 100, failures 1, cases 10, cal_fail flagged 1\n" in out
    assert "logic: ss (model/params/ss.txt): checks 101, failures 2, cases 9, cal_fail flagged 1; missed cases: lock_n20\n" in out
    assert "logic: ff (model/params/ff.txt): checks 102, failures 0, cases 11, cal_fail flagged 0\n" in out
    assert out.endswith("failures = 3\ncases = 9\ncal_fail_flagged = 0\nreset_unknown_outputs = 0\n")
    runs = [line for line in log.read_text().splitlines() if "+params=" in line]
    vvp = tmp_path / "work" / "tb.vvp"
    assert sorted(runs) == sorted(f"-n {vvp} +params={ROOT}/model/params/{c}.txt +seed=1" for c in ("tt", "ss", "ff"))
    for corner in ("tt", "ss", "ff"):                      # each run's log in $SIGNOFF_DIR
        assert "cal_fail_flagged" in (tmp_path / "work" / f"tb_{corner}.log").read_text()
    assert "reset_unknown_outputs = 0" in (tmp_path / "work" / "reset_test.log").read_text()


def test_a_relative_parameter_file_is_given_to_vvp_as_an_absolute_path(tmp_path, monkeypatch, capsys):
    log = stand_in_tools(tmp_path, monkeypatch, {"rel": "tb: checks=4 failures=0 cases=4 cal_fail_flagged=1\n"})
    (tmp_path / "rel.txt").write_text("corner tt\n")
    monkeypatch.chdir(tmp_path)
    assert logic.main(["--params", "rel.txt"]) == 0
    runs = [line for line in log.read_text().splitlines() if "+params=" in line]
    assert runs == [f"-n {tmp_path / 'work' / 'tb.vvp'} +params={tmp_path / 'rel.txt'} +seed=1"]
    assert f"logic: rel ({tmp_path / 'rel.txt'}): checks 4" in capsys.readouterr().out


def test_shown_names_a_project_path_from_the_root_and_another_in_full(tmp_path):
    assert logic.shown(ROOT / "model/params/ss.txt") == "model/params/ss.txt"
    assert logic.shown(tmp_path / "x.txt") == str(tmp_path / "x.txt")


def test_closing_line_with_as_many_failures_as_checks_is_read():
    assert logic.parse_closing("tb: checks=7 failures=7 cases=3 cal_fail_flagged=0\n")["failures"] == 7
    assert logic.parse_closing("tb: checks=0 failures=0 cases=0 cal_fail_flagged=0\n")["checks"] == 0


@pytest.mark.parametrize("text, count", [("reset_unknown_outputs = 0\n", 0), ("reset_unknown_outputs = 12\n", 12),
                                         ("x\n  reset_unknown_outputs = 105  \n", 105)])
def test_reset_line_of_several_digits_is_read(text, count):
    assert logic.parse_reset(text) == count


@pytest.mark.parametrize("text", ["reset_unknown_outputs = 3 of 41\n", "reset_unknown_outputs = -1\n",
                                  "reset_unknown_outputs = 2.5\n"])
def test_reset_line_with_more_than_a_count_fails(text):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_reset(text)


def test_an_empty_rtl_folder_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(logic.BenchError, match="no SystemVerilog"):
        logic.rtl_sources(tmp_path)
    (tmp_path / "a.sv").write_text("module a; endmodule\n")
    (tmp_path / "b.v").write_text("module b; endmodule\n")
    assert logic.rtl_sources(tmp_path) == [tmp_path / "a.sv"]
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert logic.main(["--params", str(ROOT / "tests/cases/params_test.txt"), "--rtl", str(empty)]) != 0
    assert "no SystemVerilog" in capsys.readouterr().err


def stand_in_iverilog(tmp_path, monkeypatch, body):
    script = tmp_path / "ivbin" / "iverilog"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\nprintf '%s\\n' \"$*\" >> " + str(tmp_path / "iverilog.log") + "\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{__import__('os').environ['PATH']}")
    return tmp_path / "iverilog.log"


def test_build_calls_iverilog_for_systemverilog_2012(tmp_path, monkeypatch):
    log = stand_in_iverilog(tmp_path, monkeypatch, 'touch "$3"\nexit 0\n')
    logic.build(tmp_path / "x.vvp", [tmp_path / "a.sv", tmp_path / "b.sv"], tmp_path / "build.log")
    assert log.read_text() == f"-g2012 -o {tmp_path / 'x.vvp'} {tmp_path / 'a.sv'} {tmp_path / 'b.sv'}\n"
    assert (tmp_path / "build.log").read_text().startswith(f"iverilog -g2012 -o {tmp_path / 'x.vvp'} ")


def test_a_build_that_exits_zero_but_leaves_no_program_fails(tmp_path, monkeypatch):
    stand_in_iverilog(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(logic.BenchError, match="build failed"):
        logic.build(tmp_path / "x.vvp", [tmp_path / "a.sv"], tmp_path / "build.log")


def test_a_run_past_its_time_out_fails(tmp_path, monkeypatch, capsys):
    seen = stalled_child(monkeypatch, logic.spice_run)
    with pytest.raises(logic.BenchError) as error:
        logic.simulate(tmp_path / "x.vvp", ["+seed=1"], tmp_path / "x.log")
    assert str(error.value) == f"vvp -n {tmp_path / 'x.vvp'} +seed=1 ran past 10 minutes"
    assert seen["cmd"] == ["vvp", "-n", str(tmp_path / "x.vvp"), "+seed=1"]
    assert 600 < seen["clock"]() < 600.3                     # ten minutes a run: killed at its first look past them
    assert seen["proc"].returncode == -9
    assert "past its time-out of 600 s" in capsys.readouterr().err
    name, wall, cpu = logic.RUNS[-1]                         # the stopped run still counts in the record
    assert name == "x (vvp) (stopped at its time-out)" and 600 < wall < 600.3 and 0 <= cpu < 5


def test_no_parameter_files_at_all_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CORNER_PARAMS", [tmp_path / f"{c}.txt" for c in ("tt", "ss", "ff")])
    monkeypatch.setattr(logic, "TEST_PARAMS", tmp_path / "params_test.txt")
    with pytest.raises(logic.BenchError, match="neither"):
        logic.params_files(None)
    with pytest.raises(logic.BenchError, match="but not ss.txt|but not .*ss.txt"):
        (tmp_path / "tt.txt").write_text("corner tt\n")
        (tmp_path / "ff.txt").write_text("corner ff\n")
        logic.params_files(None)


def test_a_crashed_run_shows_its_last_lines_and_logs_both_streams(tmp_path, monkeypatch, capsys):
    script = tmp_path / "bin" / "vvp"
    script.parent.mkdir()
    lines = "".join(f"echo line{k}\n" for k in range(12))
    script.write_text(f"#!/bin/sh\n{lines}echo 'FATAL: dco_rnm: code out of range' >&2\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{__import__('os').environ['PATH']}")
    with pytest.raises(logic.BenchError) as error:
        logic.simulate(tmp_path / "x.vvp", [], tmp_path / "x.log")
    text = str(error.value)
    assert "exited with 2" in text and "FATAL: dco_rnm: code out of range" in text
    assert "line11" in text and "line5" in text and "line4" not in text        # the last 8 lines
    log = (tmp_path / "x.log").read_text()
    assert log.startswith("line0\n") and log.endswith("FATAL: dco_rnm: code out of range\n")


def test_a_failed_build_shows_the_compiler_s_words(tmp_path, monkeypatch):
    stand_in_iverilog(tmp_path, monkeypatch, "echo 'broken.sv:1: syntax error' >&2\nexit 1\n")
    with pytest.raises(logic.BenchError, match="broken.sv:1: syntax error"):
        logic.build(tmp_path / "x.vvp", [tmp_path / "broken.sv"], tmp_path / "build.log")
    assert "broken.sv:1: syntax error" in (tmp_path / "build.log").read_text()


@pytest.mark.parametrize("jobs, workers", [(["--jobs", "3"], 3), (["--jobs", "0"], 1), ([], 1)])
def test_jobs_sets_the_runs_at_a_time(tmp_path, monkeypatch, capsys, jobs, workers):
    seen = []
    real = logic.ThreadPoolExecutor

    def pool(max_workers):
        seen.append(max_workers)
        return real(max_workers=max_workers)

    files = two_runs(tmp_path, monkeypatch, [("a", RUN_A), ("b", RUN_B)])
    monkeypatch.setattr(logic, "ThreadPoolExecutor", pool)
    monkeypatch.setattr(logic, "run_reset_test", lambda work, rtl: 0)     # the reset test is tried above
    assert logic.main([*jobs, "--params", *map(str, files)]) == 0
    assert seen == [workers]
