# Generates doc/tarseq_CELL.png for the drawn blocks other than the source array: devices and metals, with the pins
import argparse
import os
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_array import boxes  # noqa: E402

LAYERS = [  # (layer, datatype), name, colour, opacity
    ((1, 0), "Activ", "#7fbf7f", 0.5),
    ((5, 0), "GatPoly", "#c0392b", 0.6),
    ((128, 0), "PolyRes", "#8e44ad", 0.5),
    ((36, 0), "MIM", "#e67e22", 0.45),
    ((10, 0), "Metal2", "#6ba36b", 0.45),
    ((30, 0), "Metal3", "#9a9a9a", 0.45),
    ((50, 0), "Metal4", "#4f7cc4", 0.5),
    ((67, 0), "Metal5", "#2c3e50", 0.35),
    ((126, 0), "TopMetal1", "#d9a441", 0.3),
]
PIN_TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pins", type=int, default=40, help="label at most this many pins")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    extent = top.dbbox()
    ratio = extent.height() / max(extent.width(), 1e-9)
    width = 7.0
    figure, axes = plt.subplots(figsize=(width, min(max(width * ratio, 3.0), 9.0)), dpi=140)

    shown = []
    for number, name, colour, alpha in LAYERS:
        index = layout.find_layer(*number)
        if index is None:
            continue
        patches = [Rectangle((x, y), w, h) for x, y, w, h in boxes(top, index)]
        if patches:
            axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", alpha=alpha))
            shown.append(name)

    # Pin names, thinned out on a block with many pins
    texts = []
    for number in PIN_TEXTS:
        index = layout.find_layer(*number)
        if index is not None:
            texts += [shape.text for shape in top.shapes(index).each(db.Shapes.STexts)]
    step = max(1, len(texts) // args.pins)
    for text in texts[::step]:
        axes.text(text.x / 1000, text.y / 1000, text.string, fontsize=4, ha="center", va="center")

    axes.set_xlim(extent.left - 2, extent.right + 2)
    axes.set_ylim(extent.bottom - 2, extent.top + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("µm")
    axes.set_title(f"{top.name}, {extent.width():.1f} × {extent.height():.1f} µm: " + ", ".join(shown), fontsize=7)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
