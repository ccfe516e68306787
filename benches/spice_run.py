"""One child process as every bench runs it: ngspice -b on a deck (or Icarus, or the flow script),
timed in wall seconds and in the child's own CPU seconds, its output written to a log, and a
progress line on stderr as it starts and as it ends. The benches keep their own checks of what
it printed; this module only runs, times and records.

    run = spice_run.ngspice(deck_path, log_path, about=simulated(400e-9))
    run.text, run.stdout, run.stderr, run.returncode, run.wall_s, run.cpu_s

CPU seconds are the child's user + system time from os.wait4 on its own process id, so two
children that run at once (the tuning bench's two threads, the model bench's two DCO decks) each
get their own figure. wait4 also counts every descendant that the child itself waited for (the
flow script's tools). A child whose figures can't be read raises RunError: no record is written
with a zero in their place.

write_record() writes a bench's *_runs.txt: a header that names the columns (the last two wall_s
and cpu_s), one line a run, and a summary line `total cpu_s X wall_s Y runs N` (scripts/
datasheet.py reads the cpu_s column).
"""

import os
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

POLL_S = 0.2     # how often a child with a time-out is looked at
# the bench that the progress lines name: the running script's name, unless the bench sets it
# (benches/pll.py serves two benches and sets "model" or "loop")
BENCH = Path(sys.argv[0]).stem if sys.argv and sys.argv[0] else "a"


class RunError(RuntimeError):
    """A child that could not start, ran past its time-out, or whose figures can't be read."""


class TimedOut(RunError):
    """A child killed at its time-out, with the seconds it had run (wall_s) and used (cpu_s: its
    own and those of the descendants it had waited for), so that its record can still be written."""

    def __init__(self, message, wall_s=None, cpu_s=None):
        super().__init__(message)
        self.wall_s, self.cpu_s = wall_s, cpu_s


@dataclass
class Run:
    name: str          # what the progress lines and the record call it (the deck's file name)
    text: str          # stdout, then stderr: what the log holds
    stdout: str
    stderr: str
    returncode: int
    wall_s: float
    cpu_s: float       # the child's user + system seconds (and its waited-for descendants')


class Job:
    """A started child: finish() waits for it."""

    def __init__(self, proc, name, log, bench, out, err, began):
        self.proc, self.name, self.log, self.bench = proc, name, log, bench
        self._out, self._err, self.began = out, err, began

    def poll(self):
        return self.proc.poll()


def simulated(stop_s):
    """The progress line's words for a transient of stop_s seconds (or the sum of a deck's runs)."""
    stops = list(stop_s) if isinstance(stop_s, (list, tuple)) else [stop_s]
    return f"{sum(stops) * 1e9:.4g} ns simulated"


def say(bench, words):
    """A progress line on stderr. signoff keeps a command bench's stderr with its stdout in the
    run's command.log, so no progress line holds '=': none may read as a figure `name = number`."""
    print(f"{bench or BENCH} bench: {words.replace('=', ' ')}", file=sys.stderr, flush=True)


def start(cmd, name, log=None, cwd=None, bench=None, about=None, env=None):
    """Start cmd with its stdout and stderr in files of their own (stdout straight into the log,
    where one is given, so that the log grows as the child runs); say that it runs."""
    out = open(log, "w+b") if log else tempfile.TemporaryFile()
    err = tempfile.TemporaryFile()
    try:
        proc = subprocess.Popen([str(c) for c in cmd], cwd=cwd, stdout=out, stderr=err, env=env)
    except OSError as error:
        out.close()
        err.close()
        raise RunError(f"{Path(str(cmd[0])).name} could not start on {name}: {error}") from None
    say(bench, f"running {name}" + (f", {about}" if about else ""))
    return Job(proc, name, Path(log) if log else None, bench, out, err, time.monotonic())


def _reap(pid, timeout_s, began):
    """(exit status, rusage) of the child pid, waited for by wait4 (None on a time-out)."""
    while True:
        try:
            got, status, usage = os.wait4(pid, 0 if timeout_s is None else os.WNOHANG)
        except ChildProcessError as error:
            raise RunError(f"process {pid} could not be waited for, so its CPU seconds can't be read: {error}") from None
        if got == pid:
            return status, usage
        if time.monotonic() - began > timeout_s:
            return None
        time.sleep(POLL_S)


def descendants(pid):
    """The process ids below pid (its children, theirs, ...), deepest first, from Linux's
    /proc/PID/task/TID/children; a process that ends while it is read is left out."""
    found, queue = [], [pid]
    while queue:
        parent = queue.pop(0)
        try:
            tasks = list(Path(f"/proc/{parent}/task").iterdir())
        except OSError:
            continue
        for task in tasks:
            try:
                kids = [int(word) for word in (task / "children").read_text().split()]
            except (OSError, ValueError):
                continue
            found += kids
            queue += kids
    return found[::-1]


def _kill_tree(proc):
    """SIGKILL every descendant of the child (deepest first: a flow script's OpenROAD must not live
    on after the script), then the child itself."""
    for pid in descendants(proc.pid):
        try:
            os.kill(pid, 9)
        except OSError:
            pass
    proc.kill()


def finish(job, timeout_s=None):
    """Wait for a started child; write its log; say how long it took. A child past timeout_s is
    killed with its descendants and raises TimedOut, which carries its wall and CPU seconds. Its
    exit code is returned, not judged: the bench judges it."""
    proc = job.proc
    try:
        got = _reap(proc.pid, timeout_s, job.began)
        if got is None:
            _kill_tree(proc)
            _, usage = _reap(proc.pid, None, job.began)
            proc.returncode = -9
            wall, cpu = time.monotonic() - job.began, usage.ru_utime + usage.ru_stime
            say(job.bench, f"{job.name} stopped after {wall:.1f} s wall, {cpu:.1f} s CPU: past its "
                           f"time-out of {timeout_s:.0f} s")
            raise TimedOut(f"{job.name} ran past {timeout_s:.0f} s", wall, cpu)
        status, usage = got
        proc.returncode = os.waitstatus_to_exitcode(status)   # reaped here: Popen must not wait again
        wall = time.monotonic() - job.began
        cpu = usage.ru_utime + usage.ru_stime
        raw = []
        for handle in (job._out, job._err):
            handle.seek(0)
            raw.append(handle.read())
        job._out.write(raw[1])          # the log: stdout, then stderr
        texts = [b.decode("utf-8", errors="replace") for b in raw]
    finally:
        job._out.close()
        job._err.close()
    if not (cpu >= 0 and wall >= 0):
        raise RunError(f"{job.name}: figures that can't be right (wall {wall} s, cpu {cpu} s)")
    run = Run(job.name, texts[0] + texts[1], texts[0], texts[1], proc.returncode, wall, cpu)
    say(job.bench, f"{job.name} ended{'' if run.returncode == 0 else f' (exit {run.returncode})'}: "
                   f"{wall:.1f} s wall, {cpu:.1f} s CPU")
    return run


def run(cmd, name, log=None, cwd=None, bench=None, about=None, timeout_s=None, env=None):
    """start() and finish() in one."""
    return finish(start(cmd, name, log, cwd, bench, about, env), timeout_s)


def ngspice(deck, log, about=None, bench=None, cwd=None, timeout_s=None):
    """ngspice -b on the deck file, in its folder unless cwd is given."""
    deck = Path(deck)
    return run(["ngspice", "-b", str(deck)], deck.name, log, cwd or deck.parent, bench, about, timeout_s)


def start_ngspice(deck, log, about=None, bench=None, cwd=None):
    deck = Path(deck)
    return start(["ngspice", "-b", str(deck)], deck.name, log, cwd or deck.parent, bench, about)


def write_record(path, columns, rows, note, notes=()):
    """A bench's record: header `COLUMNS wall_s cpu_s (note)`, one line a run (its fields, then its
    wall and CPU seconds), `total cpu_s X wall_s Y runs N`, then the bench's own notes, a line each
    (after the total line nothing is read as a run). rows: tuples of len(columns) + 2."""
    lines = [" ".join([*columns, "wall_s", "cpu_s"]) + f" ({note})"]
    for row in rows:
        if len(row) != len(columns) + 2:
            raise RunError(f"a record row of {len(row)} fields, not {len(columns) + 2}: {row!r}")
        *fields, wall, cpu = row
        lines.append(" ".join(str(f) for f in fields) + f" {wall:.1f} {cpu:.1f}")
    lines.append(f"total cpu_s {sum(r[-1] for r in rows):.1f} wall_s {sum(r[-2] for r in rows):.1f} runs {len(rows)}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines + list(notes)) + "\n")
