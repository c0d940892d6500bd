# Generates doc/tarseq_msb_sources.png, the drawn MSB source array with each quarter coloured by its unit
import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

LAYERS = [  # (layer, datatype), colour, opacity
    ((126, 0), "#d9a441", 0.35),
    ((50, 0), "#4f7cc4", 0.6),
    ((30, 0), "#9a9a9a", 0.5),
    ((10, 0), "#6ba36b", 0.6),
]


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            yield box.left / 1000, box.bottom / 1000, box.width() / 1000, box.height() / 1000


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/tarseq_msb_sources.gds")
    parser.add_argument("png", nargs="?", default="doc/tarseq_msb_sources.png")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(7, 8.5), dpi=140)

    for number, colour, alpha in LAYERS:
        if (index := layout.find_layer(*number)) is not None:
            patches = [Rectangle((x, y), w, h) for x, y, w, h in boxes(top, index)]
            axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", alpha=alpha))

    # Quarters by the drain label that each carries, dummies in grey
    units = {}
    for text in top.shapes(layout.find_layer(10, 25)).each():
        units[(text.text_pos.x, text.text_pos.y)] = int(text.text_string[1:])
    colours = plt.get_cmap("turbo")
    active = top.layout().find_layer(1, 0)
    for instance in top.each_inst():
        if not instance.cell.name.startswith("nmosHV"):
            continue
        box = instance.cell.bbox_per_layer(active).transformed(instance.trans)
        unit = next((u for (x, y), u in units.items() if box.enlarged(400, 0).contains(db.Point(x, y))), None)
        colour = "#bbbbbb" if unit is None else colours(unit / 62)
        axes.add_patch(Rectangle((box.left / 1000, box.bottom / 1000), box.width() / 1000, box.height() / 1000,
                                 facecolor=colour, edgecolor="black", linewidth=0.2))
        if unit is not None:
            axes.text(box.center().x / 1000, box.center().y / 1000, str(unit), fontsize=3.2, ha="center", va="center")

    extent = top.dbbox()
    axes.set_xlim(extent.left - 2, extent.right + 2)
    axes.set_ylim(extent.bottom - 2, extent.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("µm")
    axes.set_title("tarseq_msb_sources: quarters by unit, dummies grey;\n"
                   "Metal2 green, Metal3 grey, Metal4 blue, TopMetal1 amber", fontsize=8)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
