"""The logic bench: the self-checking SystemVerilog bench (tb/tb.sv, its loops closed around the
real-number models in model/rnm) at every corner's committed model parameters, and the Icarus
reset test of the logic alone (tb/reset_test.sv).

    python3 benches/logic.py [--jobs N] [--params FILE ...]

Builds both with iverilog -g2012 (rtl/*.sv, the models, the benches), then runs the bench once
for each parameter file with a fixed seed: model/params/tt.txt, ss.txt and ff.txt (all three
must be there once any is), or, while none of them exists, tests/cases/params_test.txt, a
hand-written test input (said so in the output). Each run's closing line
    tb: checks=NN failures=NN cases=NN cal_fail_flagged=N
is read; the reset test prints `reset_unknown_outputs = N`. Figures (the limits' names, bench
`logic`):
    failures               failed checks, summed over the runs
    cases                  cases run, the least of the runs
    cal_fail_flagged       1 when every run's out-of-band case ended with cal_fail and no lock
    reset_unknown_outputs  output bits of oscsampclk_ctrl unknown after reset (reset test)
A failing check is a figure (failures > 0). The script exits non-zero, printing no figure, when
a build fails, a simulation exits non-zero (a model's range check or the bench's watchdog stops
it), or a closing line is missing, repeated or garbled.
Works in $SIGNOFF_DIR when signoff runs it, else in build/logic/. Logs: tb_<name>.log and
reset_test.log there; logic_runs.txt holds every build's and run's wall and CPU seconds (also
when the bench fails), and each one's start and end is said on stderr.
"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = [ROOT / "model/rnm" / f for f in ("rnm_pkg.sv", "dco_rnm.sv", "div_rnm.sv", "pfd_rnm.sv")]
TB = ROOT / "tb/tb.sv"
RESET_TEST = ROOT / "tb/reset_test.sv"
CORNER_PARAMS = [ROOT / "model/params" / f"{c}.txt" for c in ("tt", "ss", "ff")]
TEST_PARAMS = ROOT / "tests/cases/params_test.txt"
SEED = 1
SIM_MINUTES = 10   # one run's time-out (a run takes well under a minute)

CLOSING = re.compile(r"^tb: checks=(\d+) failures=(\d+) cases=(\d+) cal_fail_flagged=([01])$")
CLOSING_START = "tb: checks="
RESET_LINE = re.compile(r"^reset_unknown_outputs = (\d+)$")


class BenchError(Exception):
    """A build or a run that gives no figure."""


RUNS = []   # (run, wall seconds, CPU seconds) of every build and simulation, for logic_runs.txt


def timed(cmd, name, log=None, about=None, timeout_s=None):
    """One Icarus child, timed and recorded (its seconds count even when it fails)."""
    try:
        done = spice_run.run(cmd, name, log, bench="logic", about=about, timeout_s=timeout_s)
    except spice_run.TimedOut as stopped:
        RUNS.append((f"{name} (stopped at its time-out)", stopped.wall_s, stopped.cpu_s))
        raise BenchError(f"{' '.join(map(str, cmd))} ran past {timeout_s / 60:g} minutes") from None
    except spice_run.RunError as error:
        raise BenchError(str(error)) from None
    RUNS.append((name, done.wall_s, done.cpu_s))
    return done


def write_runs(work):
    spice_run.write_record(Path(work) / "logic_runs.txt", ["run"], RUNS,
                           "one Icarus build or run a line, one thread each; cpu_s its user + system seconds")


def parse_closing(text):
    """The closing line's counts {checks, failures, cases, cal_fail_flagged}; a missing, repeated
    or garbled closing line raises BenchError."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(CLOSING_START)]
    if not lines:
        raise BenchError("the bench printed no closing line `tb: checks=..`")
    if len(lines) > 1:
        raise BenchError(f"the bench printed {len(lines)} closing lines")
    match = CLOSING.match(lines[0])
    if not match:
        raise BenchError(f"garbled closing line: {lines[0]!r}")
    checks, failures, cases, flagged = map(int, match.groups())
    if failures > checks:
        raise BenchError(f"closing line counts more failures than checks: {lines[0]!r}")
    return {"checks": checks, "failures": failures, "cases": cases, "cal_fail_flagged": flagged}


def parse_reset(text):
    """reset_unknown_outputs from the reset test's output; missing, repeated or garbled raises."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("reset_unknown_outputs")]
    if len(lines) != 1:
        raise BenchError(f"the reset test printed {len(lines)} `reset_unknown_outputs` lines, not one")
    match = RESET_LINE.match(lines[0])
    if not match:
        raise BenchError(f"garbled reset test line: {lines[0]!r}")
    return int(match[1])


def missed_cases(text):
    return [line.split("missed case:", 1)[1].strip() for line in text.splitlines() if line.startswith("tb: missed case:")]


def rtl_sources(rtl_dir):
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog in {rtl_dir}")
    return files


def build(out, sources, log):
    cmd = ["iverilog", "-g2012", "-o", str(out), *map(str, sources)]
    done = timed(cmd, f"{Path(out).name} (iverilog)", about=f"{len(sources)} sources")
    Path(log).write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not Path(out).exists():
        raise BenchError(f"build failed ({' '.join(cmd)}):\n{done.stdout}{done.stderr}")


def simulate(vvp, args, log):
    cmd = ["vvp", "-n", str(vvp), *args]
    done = timed(cmd, f"{Path(log).stem} (vvp)", log, about=", ".join([Path(vvp).name, *(a.lstrip("+").replace("=", " ") for a in args)]),
                 timeout_s=SIM_MINUTES * 60)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-8:])
        raise BenchError(f"{' '.join(cmd)} exited with {done.returncode}; see {log}:\n{tail}")
    return done.stdout


def build_reset_test(work, rtl_dir):
    out = Path(work) / "reset_test.vvp"
    build(out, [*rtl_sources(rtl_dir), RESET_TEST], Path(work) / "build_reset_test.log")
    return out


def run_reset_test(work, rtl_dir=ROOT / "rtl"):
    """Build and run the reset test on the RTL in rtl_dir; returns reset_unknown_outputs."""
    vvp = build_reset_test(work, rtl_dir)
    return parse_reset(simulate(vvp, [], Path(work) / "reset_test.log"))


def shown(path):
    """A path as the project names it (relative to the root where it lies inside it)."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def params_files(chosen):
    """The parameter files to run and a note on where they come from."""
    if chosen:
        return [Path(p).resolve() for p in chosen], "parameter files given on the command line"
    present = [p for p in CORNER_PARAMS if p.exists()]
    if present and len(present) != len(CORNER_PARAMS):
        missing = [shown(p) for p in CORNER_PARAMS if not p.exists()]
        raise BenchError(f"model/params holds some corners but not {', '.join(missing)}")
    if present:
        return present, "every corner's committed model parameters (model/params)"
    if not TEST_PARAMS.exists():
        raise BenchError(f"neither model/params/<corner>.txt nor {TEST_PARAMS} exists")
    return [TEST_PARAMS], ("model/params/<corner>.txt do not exist yet: the hand-written test input "
                           "tests/cases/params_test.txt stands in (not measured figures)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--jobs", type=int, default=1, help="bench runs at a time (default 1)")
    parser.add_argument("--params", nargs="*", help="parameter files to run instead of the corners'")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's SystemVerilog")
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    work.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    wall = time.time()
    RUNS.clear()
    try:
        files, note = params_files(args.params)
        print(f"logic: {note}")
        tb_vvp = work / "tb.vvp"
        build(tb_vvp, [*MODELS, *rtl_sources(args.rtl), TB], work / "build_tb.log")

        def one(path):
            name = path.stem
            text = simulate(tb_vvp, [f"+params={path}", f"+seed={SEED}"], work / f"tb_{name}.log")
            return name, path, parse_closing(text), missed_cases(text)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = list(pool.map(one, files))
        unknown = run_reset_test(work, args.rtl)
    except BenchError as error:
        print(f"logic: ERROR: {error}", file=sys.stderr)
        return 1
    finally:
        if RUNS:
            write_runs(work)
    for name, path, counts, missed in runs:
        print(f"logic: {name} ({shown(path)}): "
              f"checks {counts['checks']}, failures {counts['failures']}, cases {counts['cases']}, "
              f"cal_fail flagged {counts['cal_fail_flagged']}"
              + (f"; missed cases: {', '.join(missed)}" if missed else ""))
    children = os.times()
    print(f"logic: {time.time() - wall:.1f} s wall, "
          f"{children.children_user + children.children_system + time.process_time() - start:.1f} s of cpu "
          f"(builds and {len(runs)} bench runs and the reset test)")
    print(f"failures = {sum(r[2]['failures'] for r in runs)}")
    print(f"cases = {min(r[2]['cases'] for r in runs)}")
    print(f"cal_fail_flagged = {min(r[2]['cal_fail_flagged'] for r in runs)}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
