"""Render the core's drawn layout to a small PNG (klayout module, run with $PYTHON_EXE)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# caption on a layer of its own
NOTE_LAYER = (1000, 0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/cuarta_core.gds")
    parser.add_argument("png", nargs="?", default="doc/cuarta_core_layout.png")
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    dbu = layout.dbu

    # caption: what drew it and what it is
    note = layout.layer(*NOTE_LAYER)
    box = top.bbox()
    caption = (f"{top.name}, drawn layout: make layout, layout/cuarta_core.tcl",
               f"{box.width() * dbu:.1f} x {box.height() * dbu:.1f} um")
    for i, line in enumerate(caption):
        top.shapes(note).insert(db.Text(line, db.Trans(box.left, box.bottom - round((6.0 + 5.0 * i) / dbu))))

    tmp = os.path.join(os.path.dirname(args.gds), "plot_layout.gds")
    layout.write(tmp)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3.5")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.load_layout(tmp, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)

    # caption black
    props = lay.LayerPropertiesNode()
    props.source = f"{NOTE_LAYER[0]}/{NOTE_LAYER[1]}@1"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    props.dither_pattern = 1
    props.width = 2
    view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(4.0, 14.0))
    height = round(args.size * (box.height() + 28.0 / dbu) / (box.width() + 8.0 / dbu))
    view.save_image(args.png, args.size, height)
    os.remove(tmp)


if __name__ == "__main__":
    main()
