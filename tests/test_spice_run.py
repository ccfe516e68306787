"""benches/spice_run.py: one child run, timed in wall and in its own CPU seconds, and the record."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice_run  # noqa: E402

# a child that spends a known CPU time (its own process clock), or sleeps
BUSY = "import sys, time\nwhile time.process_time() < {s}: pass\nprint('out line')\nprint('err line', file=sys.stderr)\n"
SLEEP = "import time\ntime.sleep({s})\n"


def child(tmp_path, name, body):
    path = tmp_path / name
    path.write_text(body)
    return [sys.executable, str(path)]


def fake_ngspice(tmp_path, monkeypatch, body):
    """An `ngspice` on PATH that runs the Python body (its argv: -b DECK)."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    (folder / "body.py").write_text(body)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {folder / 'body.py'} \"$@\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")


def test_ngspice_known_answer_log_progress_and_own_cpu(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, BUSY.format(s=0.4) + "import sys\nprint('deck', sys.argv[1:])\n")
    deck, log = tmp_path / "a.sp", tmp_path / "a.log"
    deck.write_text("* a\n.end\n")
    run = spice_run.ngspice(deck, log, spice_run.simulated(400e-9), bench="loop")
    assert run.returncode == 0 and run.name == "a.sp"
    assert run.stdout.startswith("out line\n") and f"'-b', '{deck}'" in run.stdout
    assert run.stderr == "err line\n" and run.text == run.stdout + run.stderr == log.read_text()
    assert 0.38 <= run.cpu_s < 1.5 and run.wall_s >= run.cpu_s * 0.9
    err = capsys.readouterr().err.splitlines()
    assert err[0] == "loop bench: running a.sp, 400 ns simulated"
    assert err[1].startswith("loop bench: a.sp ended: ") and err[1].endswith(f"{run.cpu_s:.1f} s CPU")


def test_a_sleeping_child_costs_wall_not_cpu_and_an_exit_code_is_returned(tmp_path):
    run = spice_run.run(child(tmp_path, "s.py", SLEEP.format(s=0.5) + "raise SystemExit(3)\n"), "s", bench="t")
    assert run.returncode == 3                                  # returned for the bench to judge
    assert run.wall_s >= 0.5 and run.cpu_s < 0.3                # not the wall time in place of the CPU time


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_children_at_once_each_get_their_own_cpu(tmp_path, order):
    jobs = [spice_run.start(child(tmp_path, "b.py", BUSY.format(s=0.5)), "busy", bench="t"),
            spice_run.start(child(tmp_path, "s.py", SLEEP.format(s=0.5)), "sleep", bench="t")]
    runs = {}
    for k in order:
        run = spice_run.finish(jobs[k])
        runs[run.name] = run
    assert runs["busy"].cpu_s >= 0.48 and runs["sleep"].cpu_s < 0.3


def test_the_cpu_of_a_script_counts_the_children_it_waited_for(tmp_path):
    inner = child(tmp_path, "b.py", BUSY.format(s=0.4))
    run = spice_run.run(["bash", "-c", f"{inner[0]} {inner[1]} > /dev/null; echo done"], "script", bench="t")
    assert run.stdout == "done\n" and run.cpu_s >= 0.38


def test_a_child_that_cannot_start_or_runs_too_long_fails(tmp_path, capsys):
    with pytest.raises(spice_run.RunError, match="could not start") as info:
        spice_run.run([str(tmp_path / "no_such_program")], "x", bench="t")
    assert not isinstance(info.value, spice_run.TimedOut)          # a start that failed is no time-out
    with pytest.raises(spice_run.TimedOut, match="long ran past 0 s"):
        spice_run.run(child(tmp_path, "s.py", SLEEP.format(s=30)), "long", bench="t", timeout_s=0.5)
    assert "long stopped after" in capsys.readouterr().err


def test_a_child_past_its_time_out_is_killed_with_its_descendants_and_keeps_its_seconds(tmp_path):
    # a script whose grandchild spends CPU and would outlive it (as a flow script's OpenROAD would)
    marker = tmp_path / "grandchild.pid"
    busy = child(tmp_path, "b.py", "import os, time\nopen(%r, 'w').write(str(os.getpid()))\n"
                                   "while True: pass\n" % str(marker))
    script = ["bash", "-c", f"{busy[0]} {busy[1]} & wait"]
    with pytest.raises(spice_run.TimedOut) as info:
        spice_run.run(script, "tree", bench="t", timeout_s=1.0)
    assert 1.0 <= info.value.wall_s < 5
    assert 0 <= info.value.cpu_s <= info.value.wall_s + 0.5
    pid = int(marker.read_text())
    deadline = __import__("time").monotonic() + 5
    while Path(f"/proc/{pid}").exists() and __import__("time").monotonic() < deadline:
        state = Path(f"/proc/{pid}/stat").read_text().split()[2] if Path(f"/proc/{pid}/stat").exists() else "X"
        if state == "Z":                                          # killed, waiting to be reaped by init
            break
        __import__("time").sleep(0.05)
    alive = Path(f"/proc/{pid}/stat").exists() and Path(f"/proc/{pid}/stat").read_text().split()[2] not in "ZX"
    assert not alive


def test_descendants_deepest_first_and_none_for_a_lone_child(tmp_path):
    lone = spice_run.start(child(tmp_path, "s.py", SLEEP.format(s=5)), "lone", bench="t")
    try:
        assert spice_run.descendants(lone.proc.pid) == []
    finally:
        lone.proc.kill()
        spice_run.finish(lone)
    inner = child(tmp_path, "s2.py", SLEEP.format(s=5))
    tree = spice_run.start(["bash", "-c", f"bash -c '{inner[0]} {inner[1]} & wait' & wait"], "tree", bench="t")
    try:
        deadline = __import__("time").monotonic() + 5
        while len(spice_run.descendants(tree.proc.pid)) < 2 and __import__("time").monotonic() < deadline:
            __import__("time").sleep(0.05)
        found = spice_run.descendants(tree.proc.pid)
        assert len(found) == 2
        # deepest first: the first is a child of the second
        parent = int(Path(f"/proc/{found[0]}/stat").read_text().rsplit(")", 1)[1].split()[1])
        assert parent == found[1]
    finally:
        for pid in spice_run.descendants(tree.proc.pid):
            __import__("os").kill(pid, 9)
        tree.proc.kill()
        spice_run.finish(tree)
    assert spice_run.descendants(10 ** 9) == []                 # no such process: nothing, not an error


def test_a_child_reaped_elsewhere_fails_and_writes_no_figure(tmp_path):
    job = spice_run.start(child(tmp_path, "s.py", SLEEP.format(s=0.1)), "gone", bench="t")
    job.proc.wait()                                             # its figures are gone with it
    with pytest.raises(spice_run.RunError, match="CPU seconds can't be read"):
        spice_run.finish(job)


def test_no_progress_line_reads_as_a_figure(capsys):
    spice_run.say("t", "running x, +seed=1 +params=a.txt")
    assert "=" not in capsys.readouterr().err


def test_the_log_grows_while_the_child_runs(tmp_path):
    log = tmp_path / "g.log"
    body = "import sys, time\nprint('first', flush=True)\nprint('late', file=sys.stderr)\ntime.sleep(0.6)\n"
    job = spice_run.start(child(tmp_path, "g.py", body), "g", log, bench="t")
    deadline = __import__("time").monotonic() + 5
    while "first" not in log.read_text() and __import__("time").monotonic() < deadline:
        __import__("time").sleep(0.05)
    assert log.read_text() == "first\n"                        # stdout as it comes; stderr at the end
    run = spice_run.finish(job)
    assert log.read_text() == run.text == "first\nlate\n"


def test_simulated_words():
    assert spice_run.simulated(400e-9) == "400 ns simulated"
    assert spice_run.simulated([10e-9, 14e-9, 0.5e-9]) == "24.5 ns simulated"


def test_write_record_known_answer_and_a_row_of_the_wrong_width_fails(tmp_path):
    path = tmp_path / "sub" / "x_runs.txt"
    spice_run.write_record(path, ["deck", "time_points"], [("a.sp", 100, 30.04, 20.46), ("b c.sp", 7, 10.0, 4.5)],
                           "one run a line", ["a note 1 2"])
    assert path.read_text() == ("deck time_points wall_s cpu_s (one run a line)\n"
                                "a.sp 100 30.0 20.5\n"
                                "b c.sp 7 10.0 4.5\n"
                                "total cpu_s 25.0 wall_s 40.0 runs 2\n"
                                "a note 1 2\n")
    with pytest.raises(spice_run.RunError, match="3 fields, not 4"):
        spice_run.write_record(path, ["deck", "time_points"], [("a.sp", 30.0, 20.0)], "x")


def test_a_written_record_reads_back_in_the_datasheet(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
    import datasheet
    path = tmp_path / "x_runs.txt"
    rows = [(f"r{i}.sp", i, 1.04 * i, 0.96 * i) for i in range(1, 30)]
    spice_run.write_record(path, ["deck", "runs"], rows, "x", ["4 GHz band 2; fine gain 1.2 MHz/LSB"])
    seconds, runs, column = datasheet.read_cost_record(path)
    assert column == "cpu_s" and runs == 29 and seconds == pytest.approx(sum(r[3] for r in rows), abs=1.5)
