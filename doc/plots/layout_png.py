# ============================================================================
# layout_png.py              renders the drawn cells' GDS to small PNGs
# ============================================================================
# $PYTHON_EXE doc/plots/layout_png.py   (after make layout)

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["dulna_input", "dulna_bank"]
WIDTH = 800

# Layers drawn, with their colours: active, poly, Metal1 to Metal5,
# TopMetal1 and 2, MIM
LAYERS = [
    ((1, 0), 0x30a030), ((5, 0), 0xc03030), ((8, 0), 0x3050d0),
    ((10, 0), 0xa050c0), ((30, 0), 0x20a0a0), ((50, 0), 0xc0a020),
    ((67, 0), 0x808080), ((126, 0), 0xe07020), ((134, 0), 0x604020),
    ((36, 0), 0xe0e000),
]


def render(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"error: no layout at {gds}; run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox()
    view.zoom_box(box)
    height = max(1, round(WIDTH * box.height() / box.width()))
    target = ROOT / "doc" / "plots" / f"{cell}_layout.png"
    view.save_image(str(target), WIDTH, height)
    print(f"wrote {target.relative_to(ROOT)}")


for name in CELLS:
    render(name)
