"""A small PNG of the routed logic: the stock flow's final GDS (flow/run.sh's 6_final.gds) drawn by
KLayout's Python module with the kit's layer colours, every level of the hierarchy shown, only the
routing (M1 to M7 as drawn) and the die area visible: the cells' inner layers and the fill would
hide the wires.

    $PYTHON_EXE scripts/plot_layout.py RUN_DIR PNG "LABEL"

RUN_DIR is a flow/run.sh folder (build/flow by default in make plot-layout); LABEL names the run
(commit and date) in the line printed (the image itself carries no text). Exits non-zero, writing nothing,
when the GDS or the layer file is missing or holds no top cell.
"""

import os
import sys
from pathlib import Path

GDS = "results/asap7/oscsampclk_ctrl/base/6_final.gds"
WIDTH = 640
HEIGHT = 640
# M1 to M7 as drawn and the die area, each with its colour (solid, so that a small image shows it)
SHOWN = {(19, 0): 0x808080, (20, 0): 0x3060ff, (30, 0): 0xe03030, (40, 0): 0x20b040,
         (50, 0): 0xff9000, (60, 0): 0xa040d0, (70, 0): 0x00c0c0, (235, 5): 0x000000}


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def layer_file():
    return flow_home() / "platforms/asap7/KLayout/asap7.lyp"


def plot(run_dir, png, label):
    import klayout.db as db
    import klayout.lay as lay

    gds = Path(run_dir) / GDS
    lyp = layer_file()
    for path in (gds, lyp):
        if not path.is_file():
            raise SystemExit(f"plot_layout: missing {path}")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"plot_layout: {gds} has {len(tops)} top cells, not one")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        key = (info.layer, info.datatype) if info is not None else None
        visible = key in SHOWN
        node.visible = visible
        if visible:
            node.fill_color = node.frame_color = SHOWN[key]
            node.dither_pattern = 1 if key == (235, 5) else 0
        shown += visible
        layers.next()
    if shown == 0:
        raise SystemExit(f"plot_layout: none of the routing layers is in {gds}")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    box = tops[0].dbbox()
    print(f"plot_layout: {png}: {tops[0].name}, {box.width():.2f} x {box.height():.2f} um, "
          f"from {gds} ({label})")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    plot(*argv)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
