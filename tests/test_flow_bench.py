"""benches/flow.py: the flow bench's report parsing, on hand-written inputs (tests/cases/flow).

No test runs the stock flow: flow/run.sh is replaced for every test by a script that fails, and
the tests of main that run a flow give a stand-in that copies the case's reports. Known answers
typed in: each failing-path count from its own line, lines out of their form (another corner, a
negative or fractional count), an exponent and blank lines, a folder where a report belongs, the
55-minute time-out, and $SIGNOFF_DIR/flow as the run folder under signoff."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from runner_stubs import stalled_child  # noqa: E402

CASE = ROOT / "tests/cases/flow/run"


@pytest.fixture(autouse=True)
def no_real_flow(tmp_path_factory, monkeypatch):
    """No test runs the stock flow (21 minutes of two cores): flow/run.sh is replaced by a script
    that fails, and a test that runs a flow puts its own stand-in (fake_run)."""
    script = tmp_path_factory.mktemp("noflow") / "run.sh"
    script.write_text("#!/bin/bash\necho 'the real flow was started by a test'\nexit 97\n")
    monkeypatch.setattr(flow, "RUN", script)


def report(corner="slow", period="4.0000", setup="0.5000", hold="0.0100", late="1.0500", early="0.9500",
           unconstrained=()):
    return "\n".join([
        f"sta: corner {corner}", f"sta: period_ns {period}", f"sta: setup_slack_ns {setup}",
        f"sta: hold_slack_ns {hold}", "sta: setup_paths_failing 0", "sta: hold_paths_failing 0",
        "sta: worst setup path x/QN -> y/D, worst hold path sgn -> z/D",
        f"sta: derate_late {late} derate_early {early}",
        "sta: unconstrained begin", *unconstrained, "sta: unconstrained end"]) + "\n"


# OpenSTA's check_setup -verbose as flow/sta.tcl captures it (its wording, checked on this
# machine's OpenROAD with a netlist of two flip-flops): one input, two outputs, three endpoints
ONE_INPUT = ["Warning: There is 1 input port missing set_input_delay.", "  sgn"]
TWO_OUTPUTS = ["Warning: There are 2 output ports missing set_output_delay.", "  lock", "  fine[3]"]
THREE_ENDPOINTS = ["Warning: There are 3 unconstrained endpoints.", "  lock", "  u_dlf.prop_q$_DFF_NN1_/D",
                   "  sgn_q$_DFF_NN0_/D"]


def test_case_run_figures():
    corners, values = flow.figures(CASE)
    assert values["period_ns"] == pytest.approx(4.0)
    # slow and fast kept apart: unequal slacks at each
    assert values["setup_slack_slow_ns"] == pytest.approx(0.1234)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.0310)
    assert values["setup_slack_fast_ns"] == pytest.approx(1.5)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.002)
    assert corners["fast"]["hold_paths_failing"] == 3
    # the least of 5, 5 (slow) and 6, 6 (fast)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["route_violations"] == 2
    # nothing untimed at slow; at fast one input and two endpoints: 3, the more of the corners
    assert corners["slow"]["unconstrained"] == {"inputs": [], "outputs": [], "endpoints": []}
    assert corners["fast"]["unconstrained"] == {"inputs": ["sgn"], "outputs": [],
                                                "endpoints": ["sgn_q$_DFF_NN0_/D", "u_dlf.prop_q$_DFF_NN1_/D"]}
    assert values["unconstrained_count"] == 3


def test_derate_is_least_of_early_and_late_in_both_orders():
    a = {"x": flow.parse_sta(report(late="1.0500", early="0.9600"), "slow")}
    b = {"x": flow.parse_sta(report(late="1.0400", early="0.9500"), "slow")}
    assert flow.derate_pct(a) == pytest.approx(4.0)
    assert flow.derate_pct(b) == pytest.approx(4.0)
    slow = flow.parse_sta(report(late="1.1000", early="0.9000"), "slow")
    fast = flow.parse_sta(report("fast", late="1.0500", early="0.9500"), "fast")
    assert flow.derate_pct({"slow": slow, "fast": fast}) == pytest.approx(5.0)
    assert flow.derate_pct({"fast": fast, "slow": slow}) == pytest.approx(5.0)
    # a late derate of 10 % is 10, not 5 or 20
    assert flow.derate_pct({"slow": slow}) == pytest.approx(10.0)


def test_swapped_derates_give_a_negative_figure():
    swapped = flow.parse_sta(report(late="0.9500", early="1.0500"), "slow")
    assert flow.derate_pct({"slow": swapped}) == pytest.approx(-5.0)


def test_periods_must_agree():
    slow = flow.parse_sta(report(period="4.0000"), "slow")
    fast = flow.parse_sta(report("fast", period="5.0000"), "fast")
    with pytest.raises(flow.BenchError, match="different periods"):
        flow.period_ns({"slow": slow, "fast": fast})
    assert flow.period_ns({"slow": slow}) == pytest.approx(4.0)


@pytest.mark.parametrize("text, message", [
    (report().replace("sta: hold_slack_ns 0.0100\n", ""), "no `sta:` line for hold_slack_ns"),
    (report().replace("setup_slack_ns 0.5000", "setup_slack_ns 0.5 ns"), "garbled"),
    (report().replace("setup_slack_ns 0.5000", "setup_slack_ns NaN"), "garbled"),
    (report() + "sta: period_ns 4.0000\n", "repeated"),
    (report() + "sta: tns_ns -1.0\n", "unparsed"),
    (report().replace("worst hold path sgn -> z/D", "worst hold path sgn"), "garbled"),
    (report("fast"), "of the fast corner"),
    ("", "no `sta:` line"),
])
def test_bad_reports_fail(text, message):
    with pytest.raises(flow.BenchError, match=message):
        flow.parse_sta(text, "slow")


@pytest.mark.parametrize("text", [
    "{", "[]", '{"other": 0}', '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}', '{"detailedroute__route__drc_errors": 1.5}',
    '{"detailedroute__route__drc_errors": true}',
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.BenchError):
        flow.route_violations(text)


def test_missing_reports_fail(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run/sta_fast.rpt").unlink()
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.figures(tmp_path / "run")
    shutil.copy(CASE / "sta_fast.rpt", tmp_path / "run/sta_fast.rpt")
    (tmp_path / "run" / flow.ROUTE_METRICS).unlink()
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.figures(tmp_path / "run")


def test_main_prints_figures_and_fails_without_reports(tmp_path, capsys):
    assert flow.main(["--work", str(CASE), "--reports-only"]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_slow_ns = 0.1234" in out and "route_violations = 2" in out
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 1
    assert "=" not in capsys.readouterr().out


def test_periods_may_differ_by_a_tenth_of_a_picosecond_and_no_more():
    slow = flow.parse_sta(report(period="4.00000"), "slow")
    near = flow.parse_sta(report("fast", period="4.00005"), "fast")
    far = flow.parse_sta(report("fast", period="4.00020"), "fast")
    assert flow.period_ns({"slow": slow, "fast": near}) == pytest.approx(4.00005, rel=1e-12)
    assert flow.period_ns({"fast": near, "slow": slow}) == pytest.approx(4.00005, rel=1e-12)
    with pytest.raises(flow.BenchError, match="different periods"):
        flow.period_ns({"slow": slow, "fast": far})
    with pytest.raises(flow.BenchError, match="no corner"):
        flow.period_ns({})
    with pytest.raises(flow.BenchError, match="no corner"):
        flow.derate_pct({})


def test_negative_slacks_and_indented_lines_are_read():
    text = "".join(f"  {line}\n" for line in report(setup="-0.2500", hold="-1.5e-3").splitlines())
    timing = flow.parse_sta(text, "slow")
    assert timing["setup_slack_ns"] == -0.25 and timing["hold_slack_ns"] == -0.0015
    assert flow.parse_sta(report() + "a line that is not the timing's\n", "slow")["period_ns"] == 4.0


def test_each_figure_from_its_own_corner_and_kind(tmp_path):
    work = tmp_path / "run"
    shutil.copytree(CASE, work)
    (work / "sta_slow.rpt").write_text(report("slow", setup="0.1100", hold="0.0200"))
    (work / "sta_fast.rpt").write_text(report("fast", setup="0.3300", hold="0.0400"))
    _, values = flow.figures(work)
    assert (values["setup_slack_slow_ns"], values["hold_slack_slow_ns"]) == (0.11, 0.02)
    assert (values["setup_slack_fast_ns"], values["hold_slack_fast_ns"]) == (0.33, 0.04)


def fake_run(tmp_path, monkeypatch, body):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/bash\n" + body)
    monkeypatch.setattr(flow, "RUN", script)


def test_main_runs_the_flow_and_fails_when_it_fails(tmp_path, monkeypatch, capsys):
    # a stand-in for flow/run.sh that leaves the case's reports in its folder
    fake_run(tmp_path, monkeypatch, f"cp -r {CASE}/. \"$1\"\n")
    assert flow.main(["--work", str(tmp_path / "work")]) == 0
    assert "route_violations = 2" in capsys.readouterr().out
    fake_run(tmp_path, monkeypatch, f"cp -r {CASE}/. \"$1\"\necho routing failed\nexit 3\n")
    assert flow.main(["--work", str(tmp_path / "work2")]) == 1
    captured = capsys.readouterr()
    assert "exited with 3" in captured.err and "routing failed" in captured.err and "=" not in captured.out


def test_unconstrained_known_answers_and_the_more_of_the_corners_in_both_orders():
    none = flow.parse_sta(report(), "slow")
    assert flow.unconstrained_count({"slow": none}) == 0
    every = flow.parse_sta(report("fast", unconstrained=ONE_INPUT + TWO_OUTPUTS + THREE_ENDPOINTS), "fast")
    assert every["unconstrained"] == {"inputs": ["sgn"], "outputs": ["lock", "fine[3]"],
                                      "endpoints": ["lock", "u_dlf.prop_q$_DFF_NN1_/D", "sgn_q$_DFF_NN0_/D"]}
    # 1 + 2 + 3 = 6 (each kind counted once, not the headings, not twice the names)
    assert flow.unconstrained_count({"fast": every}) == 6
    two = flow.parse_sta(report("fast", unconstrained=TWO_OUTPUTS), "fast")
    assert flow.unconstrained_count({"slow": none, "fast": two}) == 2
    assert flow.unconstrained_count({"fast": two, "slow": none}) == 2
    one = flow.parse_sta(report(unconstrained=ONE_INPUT), "slow")
    assert flow.unconstrained_count({"slow": one, "fast": every}) == 6
    assert flow.unconstrained_count({"fast": every, "slow": one}) == 6
    with pytest.raises(flow.BenchError, match="no corner"):
        flow.unconstrained_count({})


def test_an_untimed_input_leaves_the_slacks_but_not_the_count(tmp_path):
    # the planted fault's signature: sgn without an input delay, every slack positive
    work = tmp_path / "run"
    shutil.copytree(CASE, work)
    (work / "sta_slow.rpt").write_text(report("slow", setup="0.6190", unconstrained=ONE_INPUT))
    (work / "sta_fast.rpt").write_text(report("fast", setup="0.9000", unconstrained=ONE_INPUT))
    _, values = flow.figures(work)
    assert values["unconstrained_count"] == 1 and values["setup_slack_slow_ns"] == 0.619


@pytest.mark.parametrize("lines, message", [
    (["Warning: There are 2 unconstrained endpoints.", "  a/D"], "counts 2 endpoints and names 1"),
    (["Warning: There is 1 input port missing set_input_delay.", "  sgn", "  rst_n"], "counts 1 inputs and names 2"),
    (["Warning: There is 2 input ports missing set_input_delay.", "  a", "  b"], "garbled check_setup heading"),
    (["Warning: There are 1 unconstrained endpoints.", "  a/D"], "garbled check_setup heading"),
    (["Warning: There is 1 unconstrained endpoints.", "  a/D"], "garbled check_setup heading"),
    (["Warning: There are 0 unconstrained endpoints."], "garbled check_setup heading"),
    (["  sgn"], "garbled line"),
    (["Warning: There are 2 clocks.", "  a", "  b"], "garbled line"),
    (ONE_INPUT + ["sgn"], "garbled line"),
    (ONE_INPUT + ONE_INPUT, "lists its inputs twice"),
])
def test_garbled_unconstrained_blocks_fail(lines, message):
    with pytest.raises(flow.BenchError, match=message):
        flow.parse_sta(report(unconstrained=lines), "slow")


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("sta: unconstrained begin\n", ""),
    lambda t: t.replace("sta: unconstrained end\n", ""),
    lambda t: t.replace("sta: unconstrained begin\nsta: unconstrained end\n", ""),
    lambda t: t + "sta: unconstrained begin\nsta: unconstrained end\n",
    lambda t: t.replace("sta: unconstrained begin\nsta: unconstrained end\n",
                        "sta: unconstrained end\nsta: unconstrained begin\n"),
])
def test_a_missing_or_repeated_unconstrained_block_fails(edit):
    with pytest.raises(flow.BenchError, match="no single"):
        flow.parse_sta(edit(report()), "slow")


def test_main_prints_the_untimed_names(capsys):
    assert flow.main(["--work", str(CASE), "--reports-only"]) == 0
    out = capsys.readouterr().out
    assert "unconstrained_count = 3" in out
    assert "flow: fast: untimed 3 (inputs: sgn, outputs: -, endpoints: sgn_q$_DFF_NN0_/D u_dlf.prop_q$_DFF_NN1_/D)" in out
    assert "flow: slow: untimed 0 (inputs: -, outputs: -, endpoints: -)" in out


def test_the_flow_record_holds_the_script_and_its_children(tmp_path, monkeypatch, capsys):
    # the stand-in spends a known CPU time in a child of its own: the record counts it
    burn = f"{sys.executable} -c 'import time\nwhile time.process_time() < 0.3: pass'\n"
    fake_run(tmp_path, monkeypatch, burn + f"cp -r {CASE}/. \"$1\"\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["--work", str(tmp_path / "work")]) == 0
    lines = (tmp_path / "work/flow_runs.txt").read_text().splitlines()
    assert lines[0].startswith("run wall_s cpu_s (") and lines[1].startswith("flow/run.sh ")
    cpu = float(lines[1].split()[-1])
    assert cpu >= 0.29 and lines[2] == f"total cpu_s {cpu:.1f} wall_s {float(lines[1].split()[-2]):.1f} runs 1"
    captured = capsys.readouterr()
    assert "flow bench: running flow/run.sh" in captured.err and "bench:" not in captured.out
    # a failing flow leaves its record too, in the bench's folder when signoff runs it
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    fake_run(tmp_path, monkeypatch, "exit 3\n")
    assert flow.main(["--work", str(tmp_path / "work2")]) == 1
    assert "total cpu_s" in (tmp_path / "signoff/flow_runs.txt").read_text()


# ---- known answers typed in here, on inputs made in the tests ----

def test_failing_path_counts_are_read_each_from_its_own_line():
    text = report().replace("sta: setup_paths_failing 0", "sta: setup_paths_failing 7").replace(
        "sta: hold_paths_failing 0", "sta: hold_paths_failing 12")
    timing = flow.parse_sta(text, "slow")
    assert (timing["setup_paths_failing"], timing["hold_paths_failing"]) == (7, 12)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("sta: corner slow", "sta: corner typical"),
    lambda t: t.replace("sta: corner slow", "sta: corner slow fast"),
    lambda t: t.replace("sta: setup_paths_failing 0", "sta: setup_paths_failing -1"),
    lambda t: t.replace("sta: hold_paths_failing 0", "sta: hold_paths_failing 1.5"),
    lambda t: t.replace("sta: period_ns 4.0000", "sta: period_ns 4.0000 ns"),
    lambda t: t.replace("sta: derate_late 1.0500 derate_early 0.9500", "sta: derate_late 1.0500"),
    lambda t: t.replace("derate_early 0.9500", "derate_early 0.9500 0.9400"),
])
def test_a_line_out_of_its_form_is_garbled(edit):
    with pytest.raises(flow.BenchError, match="garbled"):
        flow.parse_sta(edit(report()), "slow")


def test_an_exponent_and_a_blank_line_in_the_unconstrained_block_are_read():
    text = report(setup="-2.5e-02", unconstrained=["", ONE_INPUT[0], ONE_INPUT[1], "   ", *TWO_OUTPUTS, ""])
    timing = flow.parse_sta(text, "slow")
    assert timing["setup_slack_ns"] == -0.025
    assert timing["unconstrained"] == {"inputs": ["sgn"], "outputs": ["lock", "fine[3]"], "endpoints": []}


def test_a_folder_where_a_report_belongs_is_a_missing_report(tmp_path):
    work = tmp_path / "run"
    shutil.copytree(CASE, work)
    (work / "sta_slow.rpt").unlink()
    (work / "sta_slow.rpt").mkdir()
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.figures(work)


def test_a_flow_past_its_time_out_fails(monkeypatch, tmp_path, capsys):
    seen = stalled_child(monkeypatch, flow.spice_run)
    with pytest.raises(flow.BenchError) as error:
        flow.run_flow(tmp_path / "w", tmp_path / "flow_runs.txt")
    assert str(error.value) == "flow/run.sh ran past 55 minutes"
    assert seen["cmd"] == ["bash", str(flow.RUN), str(tmp_path / "w")]
    assert 3300 < seen["clock"]() < 3300.3                   # 55 minutes: killed at its first look past them
    assert seen["proc"].returncode == -9
    assert "past its time-out of 3300 s" in capsys.readouterr().err
    lines = (tmp_path / "flow_runs.txt").read_text().splitlines()   # the record is written all the same
    assert lines[0].startswith("run wall_s cpu_s (") and "stopped at its time-out of 55 minutes" in lines[0]
    name, wall, cpu = lines[1].rsplit(maxsplit=2)
    assert name == "flow/run.sh (stopped at its time-out)" and 3300 < float(wall) < 3300.3 and 0 <= float(cpu) < 5
    assert lines[2].startswith("total cpu_s ")


def test_main_under_signoff_reads_its_folder_s_flow(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASE, tmp_path / "flow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["--reports-only"]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_slow_ns = 0.1234\n" in out and "hold_slack_fast_ns = -0.0020\n" in out
    assert "flow: fast: setup +1.5000 ns (0 failing), hold -0.0020 ns (3 failing)" in out


def test_main_without_reports_only_runs_the_flow_into_the_signoff_folder(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text(f"#!/bin/bash\necho \"$1\" > {tmp_path / 'arg.txt'}\nmkdir -p \"$1\"\ncp -r {CASE}/. \"$1\"\n")
    monkeypatch.setattr(flow, "RUN", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "sd"))
    assert flow.main([]) == 0
    assert (tmp_path / "arg.txt").read_text().strip() == str(tmp_path / "sd" / "flow")
    assert "route_violations = 2\n" in capsys.readouterr().out


def test_route_metrics_that_are_not_an_object_fail():
    for text in ('"detailedroute__route__drc_errors"', '["detailedroute__route__drc_errors"]', "3"):
        with pytest.raises(flow.BenchError, match="metrics hold no"):
            flow.route_violations(text)
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0, "other": 5}') == 0


def test_reports_only_prints_no_time_of_a_flow_it_did_not_run(capsys):
    assert flow.main(["--work", str(CASE), "--reports-only"]) == 0
    assert "s wall" not in capsys.readouterr().out


def test_the_flow_takes_every_core_it_may_run_on_whatever_omp_num_threads_says(tmp_path):
    # a stand-in of the stock flow's Makefile: its finish target prints the NUM_CORES it was given
    # and fails, so flow/run.sh stops and shows it (the real flow is not run)
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@echo NUM_CORES=$(NUM_CORES)\n\t@false\n")
    env = {"PATH": __import__("os").environ["PATH"], "FLOW_HOME": str(home), "OMP_NUM_THREADS": "1",
           "OMP_THREAD_LIMIT": "1"}
    done = __import__("subprocess").run(["bash", str(ROOT / "flow/run.sh"), str(tmp_path / "w")], env=env,
                                        capture_output=True, text=True)
    assert done.returncode == 1 and "flow: the stock flow failed" in done.stdout
    cores = len(__import__("os").sched_getaffinity(0))
    assert f"NUM_CORES={cores}\n" in done.stdout
    # a NUM_CORES given is taken as it is
    done = __import__("subprocess").run(["bash", str(ROOT / "flow/run.sh"), str(tmp_path / "w")],
                                        env=env | {"NUM_CORES": "3"}, capture_output=True, text=True)
    assert "NUM_CORES=3\n" in done.stdout


def test_the_flow_s_openmp_threads_sleep_while_they_wait(tmp_path):
    # the stand-in Makefile's finish target prints the wait policy that the flow's tools are given
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@echo OMP_WAIT_POLICY=$$OMP_WAIT_POLICY\n\t@false\n")
    env = {"PATH": __import__("os").environ["PATH"], "FLOW_HOME": str(home), "NUM_CORES": "2"}
    for given in ({}, {"OMP_WAIT_POLICY": "ACTIVE"}):
        done = __import__("subprocess").run(["bash", str(ROOT / "flow/run.sh"), str(tmp_path / "w")],
                                            env=env | given, capture_output=True, text=True)
        assert done.returncode == 1 and "OMP_WAIT_POLICY=PASSIVE\n" in done.stdout
