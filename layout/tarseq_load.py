"""Layout of tarseq_load, the two output loads drawn as one matched pair."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tarseq_msb_sources as array  # noqa: E402

# Each 4 um load is two 2 um segments in parallel, placed D A B B A D so both
# loads share one centroid. The end dummies are shorted and LVS drops them.
SEGMENT_W = 2.0
SEGMENT_L = 5.9
ORDER = "DPNNPD"
CAP_SIDE = 25.77

# Lengths in nm
SEGMENT_PITCH = 3000
CAP_GAP = 3000
CAP_DROP = 9000
BAR_HEIGHT = 600
FEED_WIDTH = 4000


def draw(path):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tarseq_load")
    segment = layout.create_cell("rppd", "SG13_dev", {
        "w": f"{SEGMENT_W}u", "l": f"{SEGMENT_L}u", "b": 0, "model": "rppd"})
    cap = layout.create_cell("cmim", "SG13_dev", {
        "w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u", "model": "cap_cmim"})
    canvas = array.Canvas(pya, layout, top)
    layer, box, via, pin = canvas.layer, canvas.box, canvas.via, canvas.pin

    def stack(x, y):
        """Via stack from Metal2 up to TopMetal1."""
        for cut, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
            for dx in (-250, 250):
                via(cut, x + dx, y)
            box(metal, x - 500, y - 300, x + 500, y + 300)
        box("Metal5", x - 900, y - 500, x + 900, y + 500)
        for dx in (-450, 450):
            via("TopVia1", x + dx, y, 420)
        box("TopMetal1", x - 1100, y - 850, x + 1100, y + 850)

    # Segment geometry as the PCell draws it, body from (0, 0)
    low_head, high_head = sorted((shape.box for shape in segment.shapes(layer["Metal1"]).each()),
                                 key=lambda b: b.bottom)
    body_w = round(SEGMENT_W * 1000)
    cap_box = cap.bbox()
    cap_side = round(CAP_SIDE * 1000)

    # Caps side by side, resistor row centred above them
    width = 2 * cap_box.width() + CAP_GAP
    centre = width // 2
    row_left = centre - (len(ORDER) * SEGMENT_PITCH - (SEGMENT_PITCH - body_w)) // 2
    row_y = cap_box.height() + CAP_DROP
    p_bar = row_y + low_head.bottom - 900
    n_bar = p_bar - 900
    avdd_bar = row_y + high_head.top + 300

    for index, net in enumerate(ORDER):
        x0 = row_left + index * SEGMENT_PITCH
        top.insert(pya.CellInstArray(segment.cell_index(), pya.Trans(x0, row_y)))
        head_x = x0 + body_w // 2
        high_y = row_y + (high_head.bottom + high_head.top) // 2
        for offset in (-600, 0, 600):
            via("Via1", head_x + offset, high_y)
        if net == "D":
            box("Metal1", x0 + low_head.left, row_y + low_head.bottom, x0 + low_head.left + 400, row_y + high_head.top)
            continue
        bar = p_bar if net == "P" else n_bar
        box("Metal1", head_x - 500, row_y + low_head.top, head_x + 500, bar - BAR_HEIGHT // 2)
        for offset in (-250, 250):
            via("Via1", head_x + offset, bar)

    # AVDD across the upper heads
    row_right = row_left + len(ORDER) * SEGMENT_PITCH
    box("Metal2", row_left - 500, row_y + high_head.bottom, row_right + 500, avdd_bar + BAR_HEIGHT)
    pin("Metal2", "AVDD", row_left - 500, avdd_bar, row_right + 500, avdd_bar + BAR_HEIGHT)

    # Output bars out to each cap's feed, mirror images of each other
    caps = {"P": 0, "N": cap_box.width() + CAP_GAP}
    for net, bar in (("P", p_bar), ("N", n_bar)):
        cap_x = caps[net] - cap_box.left
        top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(cap_x, -cap_box.bottom)))
        feed_x = cap_x + cap_side // 2
        lefts = [row_left + i * SEGMENT_PITCH for i, kind in enumerate(ORDER) if kind == net]
        xs = [x + body_w // 2 for x in lefts] + [feed_x]
        box("Metal2", min(xs) - 500, bar - BAR_HEIGHT // 2, max(xs) + 500, bar + BAR_HEIGHT // 2)
        stack(feed_x, bar)
        plate_top = cap.bbox_per_layer(layer["TopMetal1"]).top - cap_box.bottom
        box("TopMetal1", feed_x - FEED_WIDTH // 2, plate_top - 1000, feed_x + FEED_WIDTH // 2, bar + 850)
        pin("TopMetal1", f"OUT{net}", feed_x - FEED_WIDTH // 2, bar - 850, feed_x + FEED_WIDTH // 2, bar + 850)

    # Bottom plates joined across the gap, substrate tap below them
    box("Metal5", cap_box.width() - 100, 0, cap_box.width() + CAP_GAP + 100, cap_box.height())
    tap_y = -2000
    box("Activ", 0, tap_y, width, tap_y + 600)
    box("pSD", -150, tap_y - 150, width + 150, tap_y + 750)
    for n in range((width - 400) // 2000):
        cx = 300 + 2000 * n
        box("Cont", cx, tap_y + 220, cx + 160, tap_y + 380)
    box("Metal1", 0, tap_y + 100, width, tap_y + 500)
    for n in range(1, width // 5000):
        x = 5000 * n
        via("Via1", x, tap_y + 300)
        box("Metal2", x - 300, tap_y + 50, x + 300, tap_y + 550)
        for cut, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
            via(cut, x, tap_y + 300)
            box(metal, x - 300, tap_y + 50, x + 300, tap_y + 550)
    box("Metal5", 0, tap_y + 50, width, 600)
    pin("Metal5", "AVSS", 0, tap_y + 50, width, tap_y + 550)

    layout.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/tarseq_load.gds")
    args = parser.parse_args()
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    draw(args.gds)


if __name__ == "__main__":
    main()
