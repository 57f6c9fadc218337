"""Draw docs/plots/rx_tap1_layout.png from build/layout/rx_tap1.gds (written by `make layout`).

Run with the Python that has the klayout module:  $PYTHON_EXE layout/plot.py [GDS] [PNG]
Shows the diffusion, poly, resistor and Metal1..Metal5 layers of the drawn tap-one loop rx_tap1 (IHP SG13G2)
with a legend and a title giving the block's name and size. Paths are relative to the project's root.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "rx_tap1.gds")
PNG = os.path.join(ROOT, "docs", "plots", "rx_tap1_layout.png")
TOP = "rx_tap1"

# (GDS layer, datatype, name, colour): drawn bottom to top
LAYERS = [
    (31, 0, "NWell", 0x505050),
    (1, 0, "Activ", 0x00a000),
    (128, 0, "PolyRes", 0xb0b0b0),
    (5, 0, "GatPoly", 0xe02020),
    (8, 0, "Metal1", 0x3060ff),
    (10, 0, "Metal2", 0xd040d0),
    (30, 0, "Metal3", 0xff9020),
    (50, 0, "Metal4", 0x20d0d0),
    (67, 0, "Metal5", 0xf0f040),
]
TEXT = (250, 0)  # a layer of this plot only: title and legend


def add_text(layout, cell, layer, text, x_um, y_um, height_um):
    """Put text as polygons (KLayout's text generator) with its lower left at x, y."""
    gen = db.TextGenerator.default_generator()
    dbu = layout.dbu
    region = gen.text(text, dbu, height_um / gen.dheight())
    box = region.bbox()
    region.move(int(round(x_um / dbu)) - box.left, int(round(y_um / dbu)) - box.bottom)
    cell.shapes(layer).insert(region)
    return region.bbox()


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout {gds} (run `make layout` first)")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(TOP)
    if top is None:
        sys.exit(f"plot.py: {gds} has no cell {TOP}")
    bb = top.dbbox()
    w, h = bb.width(), bb.height()

    # title and legend above the block, in a layer of their own
    tl = layout.layer(*TEXT)
    title = f"{TOP}  {w:.1f} x {h:.1f} um  IHP SG13G2"
    th = min(0.045 * w, 0.95 * w / (0.8 * len(title)))
    add_text(layout, top, tl, title, bb.left, bb.top + 2.7 * th, th)
    lh = 0.5 * th
    for k, (ln, dt, name, _) in enumerate(LAYERS[1:]):
        x = bb.left + (k % 4) * 0.25 * w
        y = bb.top + (1.35 - 0.9 * (k // 4)) * th
        top.shapes(layout.layer(ln, dt)).insert(db.DBox(x, y, x + lh, y + lh))
        add_text(layout, top, tl, name, x + 1.4 * lh, y, lh)

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    idx = view.show_layout(layout, False)
    view.clear_layers()
    for ln, dt, name, colour in LAYERS + [(TEXT[0], TEXT[1], "text", 0xffffff)]:
        props = lay.LayerPropertiesNode()
        props.source = f"{ln}/{dt}@{idx + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("text", "Activ", "GatPoly") else 5
        props.width = 1
        if name == "NWell":
            props.dither_pattern = 1  # outline only
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(db.DBox(bb.left - 0.03 * w, bb.bottom - 0.03 * h, bb.right + 0.03 * w, bb.top + 4.2 * th))
    px = 900
    py = int(px * (h + 4.3 * th + 0.06 * h) / (1.06 * w))
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, px, py)
    print(f"plot.py: wrote {png} ({os.path.getsize(png) // 1024} kB), block {w:.2f} x {h:.2f} um")


if __name__ == "__main__":
    main()
