"""Tests of benches/bench_common.py: one BenchError and env for the benches that share them (also
when a bench is loaded by path, as benches/pll.py loads benches/loop.py), the prop share failing
with the caller's class, run_logged's log, time-out and exit; and model/loop.py's read_key_values
with each caller's messages."""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bench_common as bc  # noqa: E402
import dco_closed  # noqa: E402
import loop as loop_bench  # noqa: E402
import offset  # noqa: E402
import pll  # noqa: E402
from model import loop as model_loop  # noqa: E402


class OwnError(Exception):
    pass


def test_one_bench_error_and_env_for_the_benches():
    assert dco_closed.BenchError is loop_bench.BenchError is offset.BenchError is bc.BenchError
    assert dco_closed.env is loop_bench.env is offset.env is bc.env
    assert issubclass(offset.NotConverged, bc.BenchError)
    # loaded by path under another name (benches/pll.py): the same class
    assert pll.load_loop_bench().BenchError is bc.BenchError
    assert pll.load_fll_bench().dc.BenchError is bc.BenchError
    # the model bench keeps its own (its FllFigureError must not be taken for a deck's failure)
    assert pll.BenchError is not bc.BenchError


def test_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEST_VALUE", "0.70")
    assert bc.env("SIGNOFF_TEST_VALUE") == "0.70"
    monkeypatch.setenv("SIGNOFF_TEST_VALUE", "")
    with pytest.raises(bc.BenchError, match="SIGNOFF_TEST_VALUE is not set"):
        bc.env("SIGNOFF_TEST_VALUE")
    monkeypatch.delenv("SIGNOFF_TEST_VALUE")
    with pytest.raises(bc.BenchError):
        bc.env("SIGNOFF_TEST_VALUE")


def test_prop_share_known_answer_and_the_callers_class():
    assert bc.prop_share_from_log("q_a = -2e-12\nq_b = -2.0004e-12\n", "d", OwnError) == pytest.approx(2e-4, rel=1e-9, abs=0)
    with pytest.raises(OwnError, match="^deck.sp: the banks drew"):
        bc.prop_share_from_log("q_a = -2.0004e-12\nq_b = -2e-12\n", "deck.sp", OwnError)   # swapped
    with pytest.raises(OwnError):
        bc.prop_share_from_log("q_a = -inf\nq_b = -inf\n", "d", OwnError)
    with pytest.raises(OwnError):
        bc.prop_share_from_log("q_a = -1e-12\nq_b = -inf\n", "d", OwnError)      # not finite
    with pytest.raises(pll.BenchError):
        pll.prop_share_from_log("q_b = -2e-12\n")


def test_run_logged(tmp_path):
    log = tmp_path / "run.log"
    done = bc.run_logged([sys.executable, "-c", "print('out'); import sys; print('err', file=sys.stderr)"],
                         log, 1, OwnError, 3)
    assert done.stdout == "out\n" and log.read_text() == "out\nerr\n"
    lines = "; ".join(f"print({i})" for i in range(12))
    with pytest.raises(OwnError) as info:
        bc.run_logged([sys.executable, "-c", f"{lines}; raise SystemExit(3)"], log, 1, OwnError, 4)
    assert "exited with 3" in str(info.value) and str(info.value).endswith(":\n8\n9\n10\n11")
    assert log.read_text().startswith("0\n1\n")
    with pytest.raises(OwnError, match="ran past 0.002 minutes"):
        bc.run_logged([sys.executable, "-c", "import time; time.sleep(5)"], tmp_path / "slow.log", 0.002, OwnError, 4)
    with pytest.raises(OwnError, match="could not start"):                  # no such program: the caller's class
        bc.run_logged([str(tmp_path / "no_such_program")], tmp_path / "none.log", 1, OwnError, 4)
    env = dict(os.environ, BENCH_COMMON_TEST="x7")
    done = bc.run_logged([sys.executable, "-c", "import os; print(os.environ['BENCH_COMMON_TEST'], os.getcwd())"],
                         log, 1, OwnError, 4, cwd=tmp_path, environ=env)
    assert done.stdout.split() == ["x7", str(tmp_path)]


def test_read_key_values(tmp_path):
    path = tmp_path / "kv.txt"
    path.write_text("# a comment\n\n  a 1.5\nb   x\n")
    assert model_loop.read_key_values(path, OwnError, "{where} garbled {raw!r}", "{where} again {key}") == {"a": "1.5", "b": "x"}
    path.write_text("a 1\nb 2 3\n")
    with pytest.raises(OwnError, match=rf"^{re.escape(str(path))}:2 garbled 'b 2 3'$"):
        model_loop.read_key_values(path, OwnError, "{where} garbled {raw!r}", "{where} again {key}")
    path.write_text("a 1\n\na 2\n")
    with pytest.raises(OwnError, match=rf"^{re.escape(str(path))}:3 again a$"):
        model_loop.read_key_values(path, OwnError, "{where} garbled {raw!r}", "{where} again {key}")
    path.write_text("a 1\nc 2\n")
    assert model_loop.read_key_values(path, OwnError, "g", "r", keys=("a", "c")) == {"a": "1", "c": "2"}
    with pytest.raises(OwnError, match="^g$"):
        model_loop.read_key_values(path, OwnError, "g", "r", keys=("a", "b"))


def test_read_key_values_with_more_words(tmp_path):
    path = tmp_path / "meta.txt"
    path.write_text("corner tt\ndecision_up_1 7.5230 57.65\n")
    assert model_loop.read_key_values(path, OwnError, "g {where}", "r", more_words=True) == {"corner": "tt", "decision_up_1": "7.5230"}
    with pytest.raises(OwnError, match="^g "):                    # without more_words: three words are garbled
        model_loop.read_key_values(path, OwnError, "g {where}", "r")
    path.write_text("corner tt\nlonely\n")
    with pytest.raises(OwnError, match=rf"^g {re.escape(str(path))}:2$"):
        model_loop.read_key_values(path, OwnError, "g {where}", "r", more_words=True)
    path.write_text("a 1 x\na 2 y\n")
    with pytest.raises(OwnError, match=rf"^r {re.escape(str(path))}:2 a$"):
        model_loop.read_key_values(path, OwnError, "g", "r {where} {key}", more_words=True)


def test_the_readers_keep_their_messages(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("corner tt\ncorner tt\n")
    with pytest.raises(model_loop.ParamsError, match=rf"^{re.escape(str(path))}:2 repeats key corner$"):
        model_loop.read_params(path)
    path.write_text("corner tt x\n")
    with pytest.raises(model_loop.ParamsError, match=rf"^{re.escape(str(path))}:1 is not `key value`: 'corner tt x'$"):
        model_loop.read_params(path)
    lp = pll.load_logic_power_script()
    path.write_text("power_w 1e-3\npower_w 1e-3\n")
    with pytest.raises(lp.PowerError, match=rf"^{re.escape(str(path))}:2 repeats power_w$"):
        lp.read_power_file(path)
    path.write_text("leak_w 1e-3\n")
    with pytest.raises(lp.PowerError, match=rf"^{re.escape(str(path))}:1 is not a `key value` line of power_w, internal_w, "
                                            r"switching_w, leakage_w, rtl_sha256: 'leak_w 1e-3'$"):
        lp.read_power_file(path)


def test_bank_latch_ic_presets_every_latched_bit_and_its_storage_node():
    levels = {f"fine{i}": (0b1000000001 >> i) & 1 for i in range(10)} | {"prop": 1, "band0": 1}
    line = bc.bank_latch_ic("xdut.xdco.xcsw", levels, 0.7)
    assert line.startswith(".ic ")
    assert "v(xdut.xdco.xcsw.qfine0)=0.7000 v(xdut.xdco.xcsw.qfine1)=0 " in line
    assert "v(xdut.xdco.xcsw.qfine9)=0.7000 " in line and line.endswith("v(xdut.xdco.xcsw.qprop)=0.7000")
    assert "band" not in line          # band is switched directly, not latched
    assert line.count("=") == 11
    # a deck expression for the supply
    assert "v(x.qprop)={vdd*sup}" in bc.bank_latch_ic("x", levels, "vdd*sup")
    for bad in ({k: v for k, v in levels.items() if k != "fine3"}, levels | {"prop": 2}):
        with pytest.raises(bc.BenchError):
            bc.bank_latch_ic("x", bad, 0.7)
