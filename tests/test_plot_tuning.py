"""Tests of scripts/plot_tuning.py's reader and plot on made-up run folders (every band 0.35 GHz
apart, fine 1023 0.3 GHz below fine 0): the end points read back, the PNG's size, and the inputs
that must fail."""

import csv
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_tuning as pt  # noqa: E402


def f_of(band, fine, temp):
    return (5.2e9 - 0.35e9 * band - (0.3e9 if fine else 0.0)) * (1.0 + (0.01 if temp > 0 else 0.0))


def make_folder(path, temp, drop=None, garble=None, unregulated=()):
    path.mkdir(parents=True)
    table = [["which", "temp_c", "lp", "band", "fine", "prop", "f_hz", "vctrl_v"],
             ["typical", "25", "0", "2", "0", "0", "4.4e9", "0.37"]]
    points = [["which", "kind", "lp", "band", "fine", "prop", "f", "regulated"]]
    for band in range(pt.BANDS):
        for fine in (0, pt.FINE_MAX):
            if (band, fine) == drop:
                continue
            table.append(["corner", f"{temp:g}", "0", str(band), str(fine), "0", f"{f_of(band, fine, temp):.7e}", "0.37"])
            points.append(["corner", "sweep", "0", str(band), str(fine), "0", f"{f_of(band, fine, temp):.7g}",
                           str((band, fine) not in unregulated)])
    table.append(["corner", f"{temp:g}", "1", "2", "0", "0", "4.1e9", "0.37"])      # lp 1: not an end point
    table.append(["corner", f"{temp:g}", "0", "2", "0", "1", "4.1e9", "0.37"])      # prop 1: not one either
    if garble == "value":
        table[3][6] = "4.9e9x"
    for name, rows in (("dco_table.csv", table), ("tuning_points.csv", points)):
        with open(path / name, "w", newline="") as handle:
            csv.writer(handle).writerows(rows)
    if garble == "short":
        with open(path / "dco_table.csv", "a") as handle:
            handle.write("corner,-40,0,3\n")


def make_run(root, **kwargs):
    for corner in pt.CORNERS:
        for temp in pt.TEMPS_C:
            make_folder(root / f"{corner}_temp_{temp}", temp, **(kwargs if (corner, temp) == ("ss", 105) else {}))
    return root


def test_reads_the_end_points(tmp_path):
    make_folder(tmp_path / "f", 105, unregulated={(7, pt.FINE_MAX)})
    ends = pt.read_ends(tmp_path / "f", 105)
    assert sorted(ends) == list(range(pt.BANDS))
    assert ends[0][0] == (pytest.approx(f_of(0, 0, 105), rel=1e-7), True)
    assert ends[7][pt.FINE_MAX] == (pytest.approx(f_of(7, 1, 105), rel=1e-7), False)
    assert ends[2][0][0] == pytest.approx(f_of(2, 0, 105), rel=1e-7)         # not the lp 1 or prop 1 row


def test_curve_is_linear_in_period():
    codes, f = pt.curve(5.0e9, 4.0e9, steps=2)
    assert codes == [0, pt.FINE_MAX / 2, pt.FINE_MAX]
    assert f[0] == pytest.approx(5.0e9) and f[2] == pytest.approx(4.0e9)
    assert 1 / f[1] == pytest.approx(0.5 * (1 / 5.0e9 + 1 / 4.0e9), rel=1e-12)


def test_plot_is_small(tmp_path):
    out = tmp_path / "t.png"
    pt.main(make_run(tmp_path / "run"), out, "made-up run")
    head = out.read_bytes()[:24]
    width, height = struct.unpack(">II", head[16:24])
    assert head[:8] == b"\x89PNG\r\n\x1a\n" and (width, height) == (900, 600)
    assert out.stat().st_size < 150_000


@pytest.mark.parametrize("kwargs, words", [
    ({"drop": (3, pt.FINE_MAX)}, "lacks band 3 fine 1023"),
    ({"garble": "value"}, "could not convert|invalid literal"),
    ({"garble": "short"}, "number of fields"),
])
def test_bad_input_fails(tmp_path, kwargs, words):
    with pytest.raises(pt.PlotError, match=words):
        pt.main(make_run(tmp_path / "run", **kwargs), tmp_path / "t.png")


def test_missing_file_or_folder_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "ff_temp_-40" / "tuning_points.csv").unlink()
    with pytest.raises(pt.PlotError, match="can't read"):
        pt.main(run, tmp_path / "t.png")
    with pytest.raises(pt.PlotError, match="can't read"):
        pt.main(tmp_path / "none", tmp_path / "t.png")


def test_temperature_of_another_folder_fails(tmp_path):
    make_folder(tmp_path / "f", -40)
    with pytest.raises(pt.PlotError, match="temp_c -40"):
        pt.read_ends(tmp_path / "f", 105)
