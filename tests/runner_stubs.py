"""Stand-ins for the tests of the benches that run their children through benches/spice_run.py."""

import sys
from types import SimpleNamespace


def stalled_child(monkeypatch, runner):
    """The shared runner (benches/spice_run.py) given a child that never ends and a clock that
    moves only when it waits between its looks at the child: its own time-out path runs (the kill,
    the progress line, RunError) in a moment. Returns what was seen: the command it was asked to
    start, the child, and the clock."""
    seen, clock = {}, [0.0]
    real = runner.subprocess

    def popen(cmd, **kwargs):
        seen["cmd"] = list(cmd)
        seen["proc"] = real.Popen([sys.executable, "-c", "import time; time.sleep(120)"], **kwargs)
        return seen["proc"]

    def sleep(seconds):
        clock[0] += seconds

    monkeypatch.setattr(runner, "subprocess", SimpleNamespace(Popen=popen))
    monkeypatch.setattr(runner, "time", SimpleNamespace(monotonic=lambda: clock[0], sleep=sleep))
    seen["clock"] = lambda: clock[0]
    return seen
