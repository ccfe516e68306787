"""benches/constraints.py and flow/run.sh --constraints: the constraints bench's reading of its
reports (tests/cases/constraints), on hand-written inputs, and its run with stand-ins.

No test runs the stock flow's synthesis or OpenROAD: flow/run.sh is replaced by a script that
fails, and the tests that run a check give a stand-in that copies the case's reports; the test of
flow/run.sh --constraints itself runs it against a stand-in of the stock flow's Makefile and a
stand-in `openroad` on PATH. Known answers typed in: the case's count 2 (both corners' names
kept apart), each corner's count in both orders, a garbled or missing report, a netlist line with
a zero, and the 8-minute time-out."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import constraints  # noqa: E402
from runner_stubs import stalled_child  # noqa: E402

CASE = ROOT / "tests/cases/constraints/run"
NETLIST = "sta: netlist instances 812 registers 143 inputs 16 outputs 35"
SGN = ["Warning: There is 1 input port missing set_input_delay.", "  sgn"]
SGN_D = ["Warning: There is 1 unconstrained endpoint.", "  sgn_q$_DFF_NN0_/D"]
TWO_OUTPUTS = ["Warning: There are 2 output ports missing set_output_delay.", "  lock", "  fine[3]"]


@pytest.fixture(autouse=True)
def no_real_check(tmp_path_factory, monkeypatch):
    """No test runs the stock flow's synthesis: flow/run.sh is replaced by a script that fails,
    and a test that runs a check puts its own stand-in (fake_run)."""
    script = tmp_path_factory.mktemp("nocheck") / "run.sh"
    script.write_text("#!/bin/bash\necho 'the real flow was started by a test'\nexit 97\n")
    monkeypatch.setattr(constraints, "RUN", script)


def report(corner="slow", netlist=NETLIST, unconstrained=()):
    return "\n".join(["OpenROAD v2.0", f"sta: corner {corner}", netlist, "sta: unconstrained begin",
                      *unconstrained, "sta: unconstrained end"]) + "\n"


def write_run(folder, slow, fast):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "constraints_slow.rpt").write_text(slow)
    (folder / "constraints_fast.rpt").write_text(fast)
    return folder


def test_case_run_figures():
    corners, values = constraints.figures(CASE)
    # the committed case: nothing untimed at slow; at fast sgn and the decision register's D pin
    assert corners["slow"]["unconstrained"] == {"inputs": [], "outputs": [], "endpoints": []}
    assert corners["fast"]["unconstrained"] == {"inputs": ["sgn"], "outputs": [], "endpoints": ["sgn_q$_DFF_NN0_/D"]}
    assert corners["slow"]["netlist"] == {"instances": 812, "registers": 143, "inputs": 16, "outputs": 35}
    assert corners["fast"]["netlist"]["registers"] == 143
    assert values == {"unconstrained_count": 2}


def test_the_more_of_the_corners_in_both_orders(tmp_path):
    one = report("slow", unconstrained=SGN)
    three = report("fast", unconstrained=SGN + TWO_OUTPUTS)
    assert constraints.figures(write_run(tmp_path / "a", one, three))[1]["unconstrained_count"] == 3
    swapped_slow = report("slow", unconstrained=SGN + TWO_OUTPUTS)
    swapped_fast = report("fast", unconstrained=SGN)
    assert constraints.figures(write_run(tmp_path / "b", swapped_slow, swapped_fast))[1]["unconstrained_count"] == 3
    assert constraints.figures(write_run(tmp_path / "c", report("slow"), report("fast")))[1]["unconstrained_count"] == 0


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("sta: corner slow\n", ""), "0 `sta: corner` lines"),
    (lambda t: t + "sta: corner slow\n", "2 `sta: corner` lines"),
    (lambda t: t.replace("sta: corner slow", "sta: corner fast"), "of the fast corner"),
    (lambda t: t.replace("sta: corner slow", "sta: corner slow fast"), "garbled line"),
    (lambda t: t.replace(NETLIST + "\n", ""), "0 `sta: netlist` lines"),
    (lambda t: t + NETLIST + "\n", "2 `sta: netlist` lines"),
    (lambda t: t.replace("registers 143", "registers 0"), "has no registers"),
    (lambda t: t.replace("instances 812", "instances 0").replace("outputs 35", "outputs 0"),
     "has no instances, outputs"),
    (lambda t: t.replace("inputs 16", "inputs -1"), "garbled line"),
    (lambda t: t.replace("outputs 35", "outputs 35 more"), "garbled line"),
    (lambda t: t + "sta: setup_slack_ns 0.5\n", "unparsed line"),
    (lambda t: t.replace("sta: unconstrained end\n", ""), "no single"),
    (lambda t: t.replace("sta: unconstrained begin\nsta: unconstrained end\n", ""), "no single"),
    (lambda t: t.replace("sta: unconstrained end", "  sgn\nsta: unconstrained end"), "garbled line"),
    (lambda t: t.replace("sta: unconstrained end", "\n".join(SGN_D[:1]) + "\nsta: unconstrained end"),
     "counts 1 endpoints and names 0"),
])
def test_a_garbled_report_fails(edit, message):
    with pytest.raises(constraints.BenchError, match=message):
        constraints.parse_check(edit(report()), "slow")


def test_a_missing_report_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run/constraints_fast.rpt").unlink()
    with pytest.raises(constraints.BenchError, match="missing report"):
        constraints.figures(tmp_path / "run")
    (tmp_path / "run/constraints_fast.rpt").mkdir()        # a folder where a report belongs
    with pytest.raises(constraints.BenchError, match="missing report"):
        constraints.figures(tmp_path / "run")
    (tmp_path / "run/constraints_fast.rpt").rmdir()
    (tmp_path / "run/constraints_fast.rpt").write_text("")   # an empty report
    with pytest.raises(constraints.BenchError, match="0 `sta: corner` lines"):
        constraints.figures(tmp_path / "run")


def test_main_prints_the_figure_and_the_names(capsys):
    assert constraints.main(["--work", str(CASE), "--reports-only"]) == 0
    out = capsys.readouterr().out
    assert out.count("=") == 1 and "unconstrained_count = 2\n" in out
    assert ("constraints: fast: netlist of 812 instances, 143 registers, 16 inputs, 35 outputs; untimed 2 "
            "(inputs: sgn, outputs: -, endpoints: sgn_q$_DFF_NN0_/D)") in out
    assert "constraints: slow: netlist of 812 instances, 143 registers, 16 inputs, 35 outputs; untimed 0 " in out
    assert "s wall" not in out


def test_main_fails_without_reports(tmp_path, capsys):
    assert constraints.main(["--work", str(tmp_path), "--reports-only"]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out and "missing report" in captured.err


def fake_run(tmp_path, monkeypatch, body):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/bash\n" + body)
    monkeypatch.setattr(constraints, "RUN", script)


def test_main_runs_the_check_into_the_signoff_folder_and_records_it(tmp_path, monkeypatch, capsys):
    # the stand-in spends a known CPU time in a child of its own, and checks its arguments
    burn = f"{sys.executable} -c 'import time\nwhile time.process_time() < 0.3: pass'\n"
    fake_run(tmp_path, monkeypatch, '[ "$1" = --constraints ] || exit 5\n' + burn
             + f'mkdir -p "$2" && cp -r {CASE}/. "$2"\n')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sd"))
    assert constraints.main([]) == 0
    out = capsys.readouterr().out
    assert "unconstrained_count = 2\n" in out and "s wall" in out
    assert (tmp_path / "sd/constraints/constraints_fast.rpt").is_file()
    lines = (tmp_path / "sd/constraints_runs.txt").read_text().splitlines()
    assert lines[0].startswith("run wall_s cpu_s (") and lines[1].startswith("flow/run.sh --constraints ")
    cpu = float(lines[1].split()[-1])
    assert cpu >= 0.29 and lines[2] == f"total cpu_s {cpu:.1f} wall_s {float(lines[1].split()[-2]):.1f} runs 1"


def test_main_fails_when_the_check_fails(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, f'mkdir -p "$2" && cp -r {CASE}/. "$2"\necho synthesis failed\nexit 3\n')
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sd"))
    assert constraints.main([]) == 1
    captured = capsys.readouterr()
    assert "exited with 3" in captured.err and "synthesis failed" in captured.err and "=" not in captured.out
    assert "total cpu_s" in (tmp_path / "sd/constraints_runs.txt").read_text()


def test_a_check_past_its_time_out_fails(monkeypatch, tmp_path, capsys):
    seen = stalled_child(monkeypatch, constraints.spice_run)
    with pytest.raises(constraints.BenchError) as error:
        constraints.run_check(tmp_path / "w", tmp_path / "constraints_runs.txt")
    assert str(error.value) == "flow/run.sh --constraints ran past 8 minutes"
    assert seen["cmd"] == ["bash", str(constraints.RUN), "--constraints", str(tmp_path / "w")]
    assert 480 < seen["clock"]() < 480.3
    assert "past its time-out of 480 s" in capsys.readouterr().err
    lines = (tmp_path / "constraints_runs.txt").read_text().splitlines()
    assert "stopped at its time-out of 8 minutes" in lines[0]
    assert lines[1].startswith("flow/run.sh --constraints (stopped at its time-out) ")


# ---- flow/run.sh --constraints against stand-ins of the stock flow and of OpenROAD ----

def stand_ins(tmp_path, synth_ok=True, openroad_ok=True):
    """A stand-in of the stock flow's Makefile (its synth target writes 1_synth.odb under
    WORK_HOME and records NUM_CORES; print-SLOW_LIB_FILES and print-FAST_LIB_FILES name a file
    each) and of openroad (records its environment and script, prints a report)."""
    home = tmp_path / "orfs"
    home.mkdir()
    results = "$(WORK_HOME)/results/asap7/oscsampclk_ctrl/base"
    synth = (f"\t@mkdir -p {results} && echo odb > {results}/1_synth.odb\n\t@echo NUM_CORES=$(NUM_CORES)\n"
             if synth_ok else "\t@echo yosys: syntax error\n\t@false\n")
    (home / "Makefile").write_text(
        "synth:\n" + synth +
        "finish:\n\t@echo the whole flow was started\n\t@false\n"
        "print-SLOW_LIB_FILES:\n\t@echo SLOW_LIB_FILES: /libs/slow_a.lib /libs/slow_b.lib\n"
        "print-FAST_LIB_FILES:\n\t@echo FAST_LIB_FILES: /libs/fast.lib\n")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    log = tmp_path / "openroad.log"
    (bin_dir / "openroad").write_text(
        "#!/bin/bash\n"
        f"echo \"$STA_CORNER|$STA_LIBS|$STA_SDC|$SYNTH_RESULTS|${{@: -1}}\" >> {log}\n"
        + ("" if openroad_ok else "echo 'Error: no such cell'; exit 1\n") +
        "echo \"sta: corner $STA_CORNER\"\n")
    (bin_dir / "openroad").chmod(0o755)
    env = {"PATH": f"{bin_dir}:{os.environ['PATH']}", "FLOW_HOME": str(home), "OMP_NUM_THREADS": "1"}
    return env, log


def test_run_sh_constraints_synthesises_and_checks_both_corners(tmp_path):
    env, log = stand_ins(tmp_path)
    work = tmp_path / "w"
    done = subprocess.run(["bash", str(ROOT / "flow/run.sh"), "--constraints", str(work)], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "NUM_CORES=1\n" in (work / "synth.log").read_text()     # one thread, whatever nproc says
    results = work / "results/asap7/oscsampclk_ctrl/base"
    calls = log.read_text().splitlines()
    assert calls == [f"slow|/libs/slow_a.lib /libs/slow_b.lib|{ROOT / 'flow/constraint.sdc'}|{results}|"
                     f"{ROOT / 'flow/constraints.tcl'}",
                     f"fast|/libs/fast.lib|{ROOT / 'flow/constraint.sdc'}|{results}|{ROOT / 'flow/constraints.tcl'}"]
    assert (work / "constraints_slow.rpt").read_text() == "sta: corner slow\n"
    assert (work / "constraints_fast.rpt").read_text() == "sta: corner fast\n"
    # a NUM_CORES given is taken as it is
    done = subprocess.run(["bash", str(ROOT / "flow/run.sh"), "--constraints", str(work)],
                          env=env | {"NUM_CORES": "3"}, capture_output=True, text=True)
    assert done.returncode == 0 and "NUM_CORES=3\n" in (work / "synth.log").read_text()


@pytest.mark.parametrize("synth_ok, openroad_ok, message", [
    (False, True, "flow: the stock flow's synthesis failed"),
    (True, False, "flow: the constraints check at slow failed"),
])
def test_run_sh_constraints_fails_when_a_step_fails(tmp_path, synth_ok, openroad_ok, message):
    env, _ = stand_ins(tmp_path, synth_ok, openroad_ok)
    done = subprocess.run(["bash", str(ROOT / "flow/run.sh"), "--constraints", str(tmp_path / "w")], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1 and message in done.stdout
    assert not (tmp_path / "w/constraints_fast.rpt").exists()
