"""scripts/plot_layout.py: the routed-logic picture, on a GDS written here and on missing input."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_layout  # noqa: E402

import klayout.db as db  # noqa: E402  (a missing module fails the tests, not skips them)


def write_gds(run_dir, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("oscsampclk_ctrl")
    for number, datatype in layers:
        top.shapes(layout.layer(number, datatype)).insert(db.Box(0, 0, 10000, 2000))
    gds = run_dir / plot_layout.GDS
    gds.parent.mkdir(parents=True)
    layout.write(str(gds))


def test_draws_a_routed_gds(tmp_path, capsys):
    write_gds(tmp_path, [(20, 0), (30, 0)])
    png = tmp_path / "routed.png"
    plot_layout.plot(tmp_path, png, "a test layout")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "10.00 x 2.00 um" in capsys.readouterr().out


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        plot_layout.plot(tmp_path, tmp_path / "x.png", "none")
    assert not (tmp_path / "x.png").exists()


def test_gds_without_routing_fails(tmp_path):
    write_gds(tmp_path, [(1, 0)])
    with pytest.raises(SystemExit, match="none of the routing layers"):
        plot_layout.plot(tmp_path, tmp_path / "x.png", "no routing")
