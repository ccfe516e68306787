"""What several scripts of the project share, one definition each (not a bench of its own):

- BenchError and env(): the failure of the benches dco_closed (with fll and pushing), loop (with
  ripple) and offset, and their settings from signoff's environment ($SIGNOFF_*).
- prop_share_from_log(): the prop unit's share of Csw from a log of benches/tuning_prop.sp (the
  charges q_a and q_b of the prop-0 and prop-1 banks), for the model and tuning benches
  (benches/pll.py, benches/tuning.py), failing with the caller's error class.
- run_logged(): one command with a time-out through the benches' runner (benches/spice_run.py),
  its output written to a log, a non-zero exit a failure that quotes the log's last lines
  (scripts/logic_power.py, with its own error class; the benches call spice_run themselves).

Imported by name from benches/ (each user puts benches/ on sys.path, as for phase.py), so that a
bench loaded by path with importlib (benches/pll.py loads benches/fll.py and benches/loop.py)
finds the same module.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: this bench runs under signoff")
    return value


LATCHED_BITS = [f"fine{i}" for i in range(10)] + ["prop"]


def bank_latch_ic(bank, levels, vdd):
    """The .ic line that starts csw_bank's code gates (cells/csw_bank.sp: q<bit>, the gate of the
    bit's switch, which holds the bit between loads) at the code `levels` ({pin: 0 or 1}, every
    latched bit: fine0..9 and prop) for the bank instance `bank` (its hierarchical name, e.g.
    "xdut.xdco.xcsw"); vdd a number or a deck expression. In the product en = 0 opens the code
    gates before the bias starts, so they hold the logic's code when en rises; a bench that starts
    with en high presets them here, as it presets the ring and the FLL's nodes."""
    missing = [bit for bit in LATCHED_BITS if bit not in levels]
    if missing or any(levels[bit] not in (0, 1) for bit in LATCHED_BITS):
        raise BenchError(f"csw_bank's code gates need a level 0 or 1 of {', '.join(LATCHED_BITS)}: missing {missing}")
    v = f"{vdd:.4f}" if isinstance(vdd, (int, float)) else f"{{{vdd}}}"
    return ".ic " + " ".join(f"v({bank}.q{bit})={v if levels[bit] else '0'}" for bit in LATCHED_BITS)


def prop_share_from_log(text, name, error):
    """The prop unit's share of Csw from a tuning_prop.sp log: q_b / q_a - 1, where q_a and q_b are
    the charges (negative: drawn from vs) of the prop-0 and prop-1 banks. Each measure must be there
    once, as a finite number, and the prop-1 bank must draw more; anything else raises error (the
    caller's class) with name (the deck's) in front."""
    found = re.findall(r"(?m)^\s*(q_[ab])\s*=\s*(\S+)", text)
    values = {}
    for key, value in found:
        if key in values:
            raise error(f"{name}: {key} printed twice")
        try:
            values[key] = float(value)
        except ValueError:
            raise error(f"{name}: {key} = {value!r} is not a number")
    if set(values) != {"q_a", "q_b"}:
        raise error(f"{name}: the charges q_a and q_b were not both printed (found {sorted(values)})")
    q_a, q_b = values["q_a"], values["q_b"]
    if not (math.isfinite(q_a) and math.isfinite(q_b) and q_a < 0 and q_b < q_a):
        raise error(f"{name}: the banks drew {q_a:.4g} and {q_b:.4g} C; prop 1 must draw more than prop 0")
    return q_b / q_a - 1.0


def run_logged(cmd, log, minutes, error, tail_lines, cwd=None, environ=None):
    """Run cmd (a list) for at most minutes, write its stdout and stderr to log and return the
    finished process. A run past the time-out, or a non-zero exit (with the log's last tail_lines
    lines), raises error (the caller's class)."""
    try:
        done = spice_run.run(cmd, Path(str(cmd[0])).name, log, cwd=cwd, timeout_s=minutes * 60, env=environ)
    except spice_run.TimedOut:
        raise error(f"{' '.join(map(str, cmd))} ran past {minutes} minutes") from None
    except spice_run.RunError as failed:
        raise error(str(failed)) from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-tail_lines:])
        raise error(f"{' '.join(map(str, cmd))} exited with {done.returncode}; see {log}:\n{tail}")
    return done
