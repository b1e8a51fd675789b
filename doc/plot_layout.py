"""Renders doc/fag9t_array.png from the built GDS: the whole array above cell xr0c0.

Run with the Python that has the klayout module, from the project's root:
    $PYTHON_EXE doc/plot_layout.py build/layout/fag9t_array.gds doc/fag9t_array.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
PANEL = 440
DEVICES = {(31, 0), (1, 0), (14, 0), (5, 0), (6, 0), (8, 0)}
WIRES = {(19, 0), (10, 0), (29, 0), (30, 0)}


def render(gds, box, shown, path, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_box(box)
    view.save_image(path, width, height)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py ARRAY.gds OUT.png")
    gds, out = sys.argv[1:]
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell("fag9t_array") or not layout.has_cell("fag9t_cell"):
        sys.exit(f"{gds} holds no fag9t_array with fag9t_cell")
    array = layout.cell("fag9t_array").dbbox()
    cell = layout.cell("fag9t_cell").dbbox()

    # the array with its row lines and bitlines, then the cell at the origin without Metal2 and Metal3
    top, bottom = out + ".array.png", out + ".cell.png"
    render(gds, array.enlarged(1, 1), DEVICES | WIRES, top, WIDTH, PANEL)
    render(gds, cell.enlarged(0.2, 0.2), DEVICES, bottom, WIDTH, PANEL)

    joined = lay.PixelBuffer(WIDTH, 2 * PANEL)
    joined.fill(0xffffffff)
    for y, part in ((0, top), (PANEL, bottom)):
        image = lay.PixelBuffer.read_png(part)
        for row in range(image.height()):
            for column in range(image.width()):
                joined.set_pixel(column, y + row, image.pixel(column, row))
        os.remove(part)
    joined.write_png(out)


if __name__ == "__main__":
    main()
