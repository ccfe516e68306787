"""Tests of the logic (rtl/*.sv) and of the co-simulation wrapper (benches/oscsampclk_cosim.sv).

Each unit bench under tests/cases/ is compiled with Icarus (-g2012 -Wall) and run once per case
(+case=NAME); a bench prints one "CHECK ok|FAIL" line per check and closes with
"DONE checks=N failures=M" (tests/cases/check.svh). A case passes only when vvp exits 0, the DONE
line is there with failures=0, and no check failed. The register map in rtl/regs.sv's header is
compared with what the register port reads after reset and with the bits that a write sets. The
wrapper is run alone (no clock) to test its plusargs, and under tests/cases/cosim_tb.sv for the
values it loads and its timeline. The loop filter's bench (tests/cases/dlf_tb.sv) tests the gear
schedule of rtl/dlf.sv's header case by case (each acquisition gear's length by its count and by its
reversals, the halving gains and their floor, the counts' restart, gear_o, regear, the initial gear)
and, in model_random, every output and register against the header's equations computed in the bench,
for GEARS = 5, 3 and 1. Verilator's lint of the logic must pass with -Wall.
A missing tool fails the test (never a skip)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests/cases"
COSIM = ROOT / "benches/oscsampclk_cosim.sv"
TIMEOUT_S = 300

DLF_CASES = ["acc_top", "acc_bottom", "dsm_average", "gear0_exact", "gear_flips", "gear_mixed", "gains",
             "gear_init", "regear", "boost", "preset", "model_random"]
CTRL_CASES = ["hold_exact", "search_sweep", "cal_fail_fast", "cal_fail_slow", "cal_fail_acq", "lock_9of10",
              "lock_random", "lock_alt", "lock_steady", "lol_run", "lol_balance", "lol_end", "lol_model", "boost_run", "boost_short", "boost_locked",
              "resrch_fail", "fail_exit", "restart_n", "skip_once", "lock_bias_claim", "lock_bias_hold",
              "wdog_exact", "wdog_start"]
NOISE_CASES = ["count_exact", "decision", "confirm"]

# The wrapper's plusargs and their ranges (its header); N must also be even.
PLUSARGS = {
    "band": (0, 7), "fine": (0, 1023), "rband": (0, 3), "lp": (0, 1), "noise": (0, 1),
    "noise_set": (0, 256), "noise_hys": (0, 255), "noise_lag": (0, 7), "noise_confirm": (0, 7), "dsm": (0, 1),
    "n": (12, 20),
    "settle": (0, 1023), "hold": (1, 255), "kp0": (0, 63), "kp1": (0, 63), "ki0": (0, 1023),
    "ki1": (0, 1023), "gear0": (0, 1023), "gear_flips": (0, 255), "run_max": (0, 255),
    "run_lol": (0, 255), "balance": (0, 255), "lol_balance": (0, 255), "wander": (0, 1023),
    "lock_edge": (0, 1023), "lock_win": (2, 255), "run_boost": (0, 255), "boost_gear": (0, 5),
}
# a full set with distinct values, each inside its range
GOOD = {"band": 5, "fine": 700, "rband": 2, "lp": 1, "noise": 0, "noise_set": 99, "noise_hys": 7,
        "noise_lag": 3, "noise_confirm": 6, "dsm": 0, "n": 14, "settle": 5, "hold": 3, "kp0": 9, "kp1": 4, "ki0": 100,
        "ki1": 50, "gear0": 20, "gear_flips": 6, "run_max": 11, "run_lol": 40, "balance": 9,
        "lol_balance": 50, "wander": 7, "lock_edge": 17, "lock_win": 100, "run_boost": 77,
        "boost_gear": 3}
PORTS = ("clk rst_n sgn fb en lp rband0 rband1 band0 band1 band2 "
         + " ".join(f"fine{i}" for i in range(10)) + " prop lock lol cal_fail nsel0 nsel1 nsel2 nsel3 upd").split()


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH: the logic's tests cannot run")
    return path


def compile_vvp(out, sources, top=None):
    cmd = [tool("iverilog"), "-g2012", "-Wall", "-I", str(CASES), "-o", str(out)]
    if top:
        cmd += ["-s", top]
    done = subprocess.run(cmd + [str(s) for s in sources], capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout + done.stderr == "", f"Icarus warnings:\n{done.stdout}{done.stderr}"
    return out


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    made = {}

    def get(name):
        if name not in made:
            if name == "dlf_tb":
                sources = [ROOT / "rtl/dlf.sv", CASES / "dlf_tb.sv"]
            elif name == "noise_tb":
                sources = [ROOT / "rtl/noise_adjust.sv", CASES / "noise_tb.sv"]
            elif name == "cosim":
                sources = [*RTL, COSIM]
            elif name == "cosim_tb":
                sources = [*RTL, COSIM, CASES / "cosim_tb.sv"]
            else:
                sources = [*RTL, CASES / f"{name}.sv"]
            made[name] = compile_vvp(folder / f"{name}.vvp", sources, top=name if name == "cosim_tb" else None)
        return made[name]
    return get


def vvp(path, *args):
    return subprocess.run([tool("vvp"), "-n", str(path), *args], capture_output=True, text=True, timeout=TIMEOUT_S)


def passed(done):
    """The bench's verdict: exit 0, a DONE line with failures=0 and at least one check, no FAIL."""
    text = done.stdout + done.stderr
    closing = re.findall(r"(?m)^DONE checks=(\d+) failures=(\d+)$", text)
    assert done.returncode == 0, text
    assert len(closing) == 1, f"no closing line (the bench stopped early):\n{text}"
    checks, failures = map(int, closing[0])
    assert failures == 0 and "CHECK FAIL" not in text, text
    assert checks >= 1 and text.count("CHECK ok") == checks, text
    return text


def test_verilator_lint():
    done = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "oscsampclk_ctrl",
                           *map(str, RTL)], capture_output=True, text=True, timeout=TIMEOUT_S)
    assert done.returncode == 0, done.stdout + done.stderr


def test_icarus_clean(tmp_path):
    compile_vvp(tmp_path / "all.vvp", [*RTL, COSIM])


@pytest.mark.parametrize("case", DLF_CASES)
def test_dlf(build, case):
    passed(vvp(build("dlf_tb"), f"+case={case}"))


@pytest.mark.parametrize("case", CTRL_CASES)
def test_ctrl(build, case):
    passed(vvp(build("ctrl_tb"), f"+case={case}"))


@pytest.mark.parametrize("case", NOISE_CASES)
def test_noise_adjust(build, case):
    passed(vvp(build("noise_tb"), f"+case={case}"))


def test_bench_fails_on_a_failed_check(build):
    """The benches' verdict itself: an unknown case stops the bench without a DONE line."""
    done = vvp(build("dlf_tb"), "+case=nosuchcase")
    with pytest.raises(AssertionError):
        passed(done)


def register_map():
    """Fields of rtl/regs.sv's header: {addr: [(lsb, msb, name, reset)]} for the read-write words."""
    header = (ROOT / "rtl/regs.sv").read_text().split("`timescale")[0]
    fields, addr = {}, None
    for line in header.splitlines():
        m = re.match(r"^//\s+(?:0x([0-9A-F]{2})\s+\w+\s+)?\[(\d+)(?::(\d+))?\]\s+(\w+)\s+(\d+)\s", line)
        if m:
            if m[1]:
                addr = int(m[1], 16)
            msb, lsb = int(m[2]), int(m[3] if m[3] else m[2])
            fields.setdefault(addr, []).append((lsb, msb, m[4], int(m[5])))
        elif re.match(r"^//\s+0x[0-9A-F]{2}\s+\w+\s+\(read only\)", line):
            addr = None
    return fields


def test_register_map_matches_header(build):
    text = passed(vvp(build("regs_tb")))
    reads = {int(a): int(v) for a, v in re.findall(r"(?m)^REG (\d+) (\d+)$", text)}
    masks = {int(a): int(v) for a, v in re.findall(r"(?m)^MASK (\d+) (\d+)$", text)}
    fields = register_map()
    assert len(fields) == 24 and len(reads) == 32, (fields, reads)
    for addr, items in fields.items():
        want_reset = sum(reset << lsb for lsb, msb, name, reset in items)
        want_mask = sum(((1 << (msb - lsb + 1)) - 1) << lsb for lsb, msb, name, reset in items)
        for lsb, msb, name, reset in items:
            assert reset < (1 << (msb - lsb + 1)), f"{name}: reset {reset} does not fit [{msb}:{lsb}]"
        assert reads[addr] == want_reset, f"0x{addr:02X}: reads {reads[addr]} after reset, header {want_reset}"
        assert masks[addr] == want_mask, f"0x{addr:02X}: a write sets {masks[addr]:#x}, header {want_mask:#x}"
    for addr in range(0x1C, 0x20):   # WDOG_CNT (0x1C, read only) reads 0 after reset, as the unmapped
        assert reads[addr] == 0


def test_register_map_parser_sees_a_wrong_reset():
    """The header parse is not vacuous: it finds kp0's reset and would see another value."""
    fields = register_map()
    assert (0, 5, "kp0", 48) in fields[0x03] and (8, 13, "kp1", 0) in fields[0x03]


def test_cosim_ports_in_order():
    text = COSIM.read_text()
    head = re.search(r"module oscsampclk_cosim \((.*?)\);", text, re.S)[1]
    names = re.findall(r"\b(?!input\b|output\b|logic\b)([a-z_][a-z0-9_]*)\b", head)
    assert names == PORTS


def start(build, args):
    return vvp(build("cosim"), *[f"+{k}={v}" for k, v in args.items()])


def test_cosim_full_set_starts(build):
    done = start(build, GOOD)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("name", sorted(PLUSARGS))
def test_cosim_plusarg_missing_stops(build, name):
    args = dict(GOOD)
    del args[name]
    done = start(build, args)
    assert done.returncode != 0 and f"+{name}= is missing" in done.stdout + done.stderr


@pytest.mark.parametrize("name", sorted(PLUSARGS))
def test_cosim_plusarg_too_wide_stops(build, name):
    """One above the range (kp0 = 64 in its 6-bit field, fine = 1024 ...) stops the wrapper; the
    top of the range itself starts."""
    lo, hi = PLUSARGS[name]
    top = hi if name != "n" else 20
    done = start(build, GOOD | {name: top})
    assert done.returncode == 0, done.stdout + done.stderr
    done = start(build, GOOD | {name: hi + 1})
    assert done.returncode != 0, done.stdout + done.stderr
    assert f"+{name}=" in done.stdout + done.stderr


@pytest.mark.parametrize("name", [n for n, (lo, hi) in PLUSARGS.items() if lo > 0])
def test_cosim_plusarg_below_range_stops(build, name):
    lo, hi = PLUSARGS[name]
    done = start(build, GOOD | {name: lo - 1})
    assert done.returncode != 0 and f"+{name}=" in done.stdout + done.stderr


@pytest.mark.parametrize("value", ["12a", "-3", "0x10", "", "1e3"])
def test_cosim_plusarg_garbled_stops(build, value):
    done = start(build, GOOD | {"kp0": value})
    assert done.returncode != 0 and "+kp0=" in done.stdout + done.stderr


def test_cosim_n_odd_stops(build):
    done = start(build, GOOD | {"n": 15})
    assert done.returncode != 0 and "+n=15 is not even" in done.stdout + done.stderr


def test_cosim_loads_every_plusarg_and_keeps_its_timeline(build):
    text = passed(vvp(build("cosim_tb"), *[f"+{k}={v}" for k, v in GOOD.items()]))
    loaded = {k: int(v) for k, v in re.findall(r"(?m)^FIELD (\w+) (\d+)$", text)}
    assert loaded == GOOD
