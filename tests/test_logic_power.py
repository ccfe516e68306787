"""Tests of the logic's power generator (scripts/logic_power.py) and the model bench's reading of
its file (benches/pll.py logic_power_w): OpenSTA's power report and annotation counts, the map of
the netlist, the VCD moved onto the netlist's pins, the power file, the RTL's digest."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import logic_power as lp  # noqa: E402
import pll  # noqa: E402

CASE = ROOT / "tests/cases/logic_power/power_report.txt"


def test_power_report_known_answer():
    # the Total row of OpenSTA's report on the routed logic (the case file), read by hand
    power = lp.parse_report_power(CASE.read_text())
    assert power == {"internal_w": 3.838996e-04, "switching_w": 1.979173e-04, "leakage_w": 6.104002e-05,
                     "total_w": 6.428569e-04}
    assert lp.parse_annotation(CASE.read_text()) == (648, 19122)


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("(Watts)", "(mW)"), "Watts"),
    (lambda t: t.replace("Total                3.8", "Totl                 3.8"), "Total rows"),
    (lambda t: t + "Total                1.0e-04 1.0e-04 1.0e-04 3.0e-04 100.0%\n", "Total rows"),
    (lambda t: t.replace("6.428569e-04 100.0%", "6.428569e-04"), "garbled"),
    (lambda t: t.replace("3.838996e-04 1.979173e-04", "3.838996e-04 x.979173e-04"), "garbled"),
    (lambda t: t.replace("6.428569e-04 100.0%", "1.285714e-03 100.0%"), "add"),    # total twice the parts
    (lambda t: t.replace("3.838996e-04", "-3.838996e-04"), "negative|add"),
])
def test_power_report_garbled_fails(edit, match):
    with pytest.raises(lp.PowerError, match=match):
        lp.parse_report_power(edit(CASE.read_text()))


def test_annotation_missing_or_repeated_fails():
    text = CASE.read_text()
    with pytest.raises(lp.PowerError):
        lp.parse_annotation(text.replace("Activity annotation", "Activity"))
    with pytest.raises(lp.PowerError, match="vcd"):
        lp.parse_annotation(text.replace("vcd           648", "vcd"))
    with pytest.raises(lp.PowerError, match="unannotated"):
        lp.parse_annotation(text.replace("unannotated 19122", "unannotated 19122\nunannotated 3"))


def test_map_of_the_netlist():
    text = ("port clk\nport sgn\nnet u_dlf.acc_q[3] _6544_/Y\nnet _0750_ u_dlf.acc_q[3]$_DFFE_NN0P_/QN\n"
            "flop u_dlf.acc_q[3]$_DFFE_NN0P_ u_dlf.acc_q[3]$_DFFE_NN0P_/QN\nmap: done\n")
    nets, ports, flops = lp.parse_map(text)
    assert ports == {"clk", "sgn"}
    assert nets == {"u_dlf.acc_q[3]": "_6544_/Y", "_0750_": "u_dlf.acc_q[3]$_DFFE_NN0P_/QN"}
    assert flops == {"u_dlf.acc_q[3]": ("u_dlf.acc_q[3]$_DFFE_NN0P_/QN", True)}
    with pytest.raises(lp.PowerError, match="finish"):
        lp.parse_map(text.replace("map: done\n", ""))
    with pytest.raises(lp.PowerError, match="two driving"):
        lp.parse_map(text + "net u_dlf.acc_q[3] _9_/Y\n")
    with pytest.raises(lp.PowerError, match="two flip-flops"):
        lp.parse_map(text + "flop u_dlf.acc_q[3]$_DFF_PP0_ u_dlf.acc_q[3]$_DFF_PP0_/QN\n")


# A VCD as Icarus writes it: a parameter shown before the first stamp, a clock at the top of the
# logic, a two-bit register in a sub-scope, the dump starting at 1000 ps.
RAW_VCD = """$date today $end
$timescale 1fs $end
$scope module tb $end
$var reg 1 ! other $end
$scope module dut $end
$var wire 1 " clk $end
$scope module u_a $end
$var parameter 4 # W $end
$var reg 2 $ q [1:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b100 #
$end
#1000
$dumpvars
0"
b01 $
0!
$end
#3000
1"
b10 $
#5000
0"
b11 $
#7000
1"
b11 $
"""


def test_vcd_onto_the_pins_known_answer():
    nets = {"u_a.q[0]": "_1_/Y", "u_a.q[1]": "_2_/Y", "u_a.W[0]": "_3_/Y"}
    flops = {"u_a.q[1]": ("u_a.q[1]$_DFF_P_/QN", True)}
    text, written, bits = lp.pin_vcd(RAW_VCD, nets, {"clk"}, flops)
    assert (written, bits) == (4, 3)          # clk, q[0], q[1] read; q[1] onto its net and its flip-flop
    timescale, out_bits, changes, last = lp.read_vcd_text(text)
    assert timescale == "1fs" and last == 6000
    names = {name: code for name, code, _ in out_bits}
    assert set(names) == {"clk", "_1_/Y", "_2_/Y", "u_a.q[1]$_DFF_P_/QN"}
    series = {name: changes[code] for name, code in names.items()}
    assert series["clk"] == [(0, "0"), (2000, "1"), (4000, "0"), (6000, "1")]
    assert series["_1_/Y"] == [(0, "1"), (2000, "0"), (4000, "1")]          # unchanged at 6000: not written
    assert series["_2_/Y"] == [(0, "0"), (2000, "1")]
    assert series["u_a.q[1]$_DFF_P_/QN"] == [(0, "1"), (2000, "0")]        # QN: the complement
    assert "other" not in text and " W" not in text                        # outside tb.dut; a parameter


def test_vcd_onto_the_pins_fails_without_a_match():
    with pytest.raises(lp.PowerError, match="no bit"):
        lp.pin_vcd(RAW_VCD, {"u_b.q[0]": "_1_/Y"}, set(), {})
    with pytest.raises(lp.PowerError, match="not a VCD"):
        lp.pin_vcd(RAW_VCD.replace("$enddefinitions", "$enddefs"), {}, set(), {})
    with pytest.raises(lp.PowerError, match="range"):
        lp.pin_vcd(RAW_VCD.replace("q [1:0]", "q [3:0]"), {}, set(), {})


def power_figures():
    return {"total_w": 6.428569e-04, "internal_w": 3.838996e-04, "switching_w": 1.979173e-04,
            "leakage_w": 6.104002e-05, "rtl_sha256": "ab" * 32}


def test_power_file_round_trip_and_garbled(tmp_path):
    path = tmp_path / "logic_power.txt"
    lp.write_power_file(path, power_figures(), ["a provenance line"])
    got = lp.read_power_file(path)
    assert got["power_w"] == pytest.approx(6.428569e-04, rel=1e-6, abs=0)
    assert got["leakage_w"] == pytest.approx(6.104002e-05, rel=1e-6, abs=0) and got["rtl_sha256"] == "ab" * 32
    good = path.read_text()
    for bad, match in ((good.replace("power_w 6", "power_w x6"), "number"),
                       (good.replace("leakage_w", "leak_w"), "key value"),
                       (good + "power_w 1e-3\n", "repeats"),
                       (good.replace("power_w 6.428569e-04", "power_w 1.285714e-03"), "add"),
                       (good.replace("ab" * 32, "ab" * 31), "digest"),
                       ("\n".join(l for l in good.splitlines() if not l.startswith("switching_w")), "lacks")):
        path.write_text(bad)
        with pytest.raises(lp.PowerError, match=match):
            lp.read_power_file(path)
    with pytest.raises(lp.PowerError, match="missing"):
        lp.read_power_file(tmp_path / "none.txt")


def test_committed_power_file_is_of_this_rtl():
    # the committed file reads, and its digest is rtl/'s now (make logic-power after a change)
    got = lp.read_power_file(ROOT / "model/params/logic_power.txt")
    assert got["rtl_sha256"] == lp.rtl_digest(ROOT / "rtl")
    assert 1e-5 < got["power_w"] < 1e-2


def test_bench_refuses_a_file_of_another_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "a.sv").write_text("module a; endmodule\n")
    figures = dict(power_figures(), rtl_sha256=lp.rtl_digest(rtl))
    path = tmp_path / "logic_power.txt"
    lp.write_power_file(path, figures, [])
    watts, read = pll.logic_power_w(path, rtl)
    assert watts == pytest.approx(6.428569e-04, rel=1e-6, abs=0)
    (rtl / "a.sv").write_text("module a; wire w; endmodule\n")        # the RTL changed since
    with pytest.raises(pll.BenchError, match="another rtl"):
        pll.logic_power_w(path, rtl)
    (rtl / "b.sv").write_text("module b; endmodule\n")
    assert lp.rtl_digest(rtl) != figures["rtl_sha256"]
    with pytest.raises(pll.BenchError, match="missing"):
        pll.logic_power_w(tmp_path / "none.txt", rtl)
