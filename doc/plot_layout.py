"""Draw the cells that Magic wrote into build/layout as PNG files in doc/.

Run with the Python that carries the klayout module, after make layout:
    $PYTHON_EXE doc/plot_layout.py cap_array chopper input_pair
"""

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent

# sky130 GDS layers, drawn from the lowest up
LAYERS = [
    ("nwell", 64, 20, 0x8c8c8c),
    ("diff", 65, 20, 0x2e8b57),
    ("tap", 65, 44, 0x6b8e23),
    ("poly", 66, 20, 0xd22d2d),
    ("li", 67, 20, 0x9370db),
    ("met1", 68, 20, 0x1e90ff),
    ("met2", 69, 20, 0xff8c00),
    ("met3", 70, 20, 0x20b2aa),
    ("capm", 89, 44, 0xdaa520),
    ("met4", 71, 20, 0x4169e1),
    ("met5", 72, 20, 0xc71585),
]


def plot(cell, size=900):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"{gds} is missing; run make layout first")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    for name, layer, datatype, color in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    box = top.dbbox()
    # the longer side of the cell gets `size` pixels
    if box.width() >= box.height():
        width, height = size, max(200, int(size * box.height() / box.width()))
    else:
        width, height = max(200, int(size * box.width() / box.height())), size
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    out = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(out), width, height)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["cap_array"]:
        plot(name)
