"""Layout of tarseq_lsb_array, the four binary LSB bits on the MSB array's quarter, with the kit's nmosHV PCell."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path


def msb_script():
    path = Path(__file__).resolve().parent / "tarseq_msb_sources.py"
    spec = importlib.util.spec_from_file_location("tarseq_msb_sources_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MSB = msb_script()
PITCH = MSB.site_pitch()

# Four active quarters on the inner 2 x 2 of a 4 x 4 grid of sites, the ring all
# dummies. Bit 3 takes one diagonal, so its centroid is the centre of the group.
# Relative to that centre, bit 2 sits at (+3.66, -3.66) um and the quarter of
# bits 0 and 1 at (-3.66, +3.66) um (bit_centroids).
GRID = 4
QUARTERS = {(1, 1): "D3", (2, 2): "D3", (2, 1): "D2", (1, 2): "D01"}
BITS = {0: "D01", 1: "D01", 2: "D2", 3: "D3"}

# Long cascodes of the split, bottom to top between two dummies. Every net has
# its centroid on the middle of the column.
SPLIT = ["T1", "TP", "T0", "T1", "T1", "T0", "TN", "T1"]

# Switch column, bottom to top: (left net, right net, gate, W, L)
SWITCHES = [
    ("T3", "OUTP", "SWP3", 1.0, 0.45),
    ("T3", "OUTN", "SWN3", 1.0, 0.45),
    ("T2", "OUTP", "SWP2", 0.6, 0.45),
    ("T2", "OUTN", "SWN2", 0.6, 0.45),
    ("T0", "OUTP", "SWP0", 0.5, 0.45),
    ("T0", "OUTN", "SWN0", 0.5, 0.45),
    ("T1", "OUTP", "SWP1", 0.5, 0.45),
    ("T1", "OUTN", "SWN1", 0.5, 0.45),
    ("TP", "OUTP", "OUTP", 0.5, 0.45),
    ("TN", "OUTN", "OUTN", 0.5, 0.45),
]

# Lengths in nm. Every row holds its tap, device and gate head as the MSB site does
TAP_Y = 500
DEVICE_Y = 1350
ROW_GAP = 520
TRACK_WIDTH = MSB.TRACK_WIDTH
TRACK_PITCH = MSB.TRACK_PITCH
CHANNEL_GAP = MSB.CHANNEL_GAP
GAP_NETS = ["VBC", "D01", "D2", "D3"]
RISER_NETS = ["T2", "T3", "T0", "T1", "TP", "TN"]
OUTPUT_NETS = ["OUTP", "OUTN"]
CLEARANCE = 700
EDGE = 1000

# AVSS return on TopMetal1, with the MSB array's sheet resistance
TM1_OHM_SQUARE = MSB.TM1_OHM_SQUARE
TM1_STRAP = MSB.TM1_STRAP
STRAP_CENTRE = MSB.STRAP_CENTRE
COLLECTOR_HEIGHT = 7000
RETURN_WIDTH = 10000
RETURN_LENGTH = 4000


# Origin of this block in the MSB array's coordinates: right of the array's VBN bar, level with its bottom row
ARRAY_PLACEMENT = (135600, 0)


def group_offset_um():
    """Centre of the quarter group from the MSB array's centre, in um, at ARRAY_PLACEMENT."""
    array_centre = 9 * PITCH
    x = ARRAY_PLACEMENT[0] + GRID / 2 * PITCH - array_centre
    y = ARRAY_PLACEMENT[1] + GRID / 2 * PITCH - array_centre
    return round(x / 1000, 2), round(y / 1000, 2)


def bit_centroids():
    """{bit: (x, y)} in um, the centroid of each bit's quarters relative to the centre of the group."""
    centre = GRID / 2
    centroids = {}
    for bit, net in BITS.items():
        sites = [site for site, name in QUARTERS.items() if name == net]
        x = sum(column + 0.5 for column, _ in sites) / len(sites) - centre
        y = sum(row + 0.5 for _, row in sites) / len(sites) - centre
        centroids[bit] = (round(x * PITCH / 1000, 3), round(y * PITCH / 1000, 3))
    return centroids


def avss_return_ohm(site=None):
    """TopMetal1 from the AVSS pin to the via stack of one quarter site, by default the farthest active one.

    The path is the return strap, the collector bar from the pin's centre to the site's column strap, and that strap
    from the top of the bar to the row's stack. The via stacks and the Metal3 straps are left out.
    """
    if site is None:
        return max(avss_return_ohm(site) for site in QUARTERS)
    column, row = site
    strap = TM1_OHM_SQUARE * RETURN_LENGTH / RETURN_WIDTH
    bar = TM1_OHM_SQUARE * abs(column * PITCH + STRAP_CENTRE - GRID * PITCH // 2) / COLLECTOR_HEIGHT
    rise = max(0, row * PITCH + TAP_Y + 150 - COLLECTOR_HEIGHT)
    return strap + bar + TM1_OHM_SQUARE * rise / TM1_STRAP


def draw(path):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tarseq_lsb_array")
    canvas = MSB.Canvas(pya, layout, top)
    layer, box, via, pin = canvas.layer, canvas.box, canvas.via, canvas.pin
    devices = {}

    def device(w, l):
        if (w, l) not in devices:
            devices[w, l] = layout.create_cell("nmosHV", "SG13_dev", {
                "w": f"{w}u", "l": f"{l}u", "ng": 1, "model": "sg13_hv_nmos"})
        return devices[w, l]

    def avss_stack(x, y, pads=("Metal3", "Metal4", "Metal5")):
        for name in ("Via2", "Via3", "Via4"):
            via(name, x, y)
        for name in pads:
            box(name, x - 310, y - 310, x + 310, y + 310)
        via("TopVia1", x, y, size=420)

    def tile(cell, x0, sy, tap_width=None, dummy=False, grounded=False):
        """A device with its substrate tap below and its gate contacts above, as in the MSB site."""
        active = cell.bbox_per_layer(layer["Activ"])
        poly = cell.bbox_per_layer(layer["GatPoly"])
        source, drain = sorted((shape.box for shape in cell.shapes(layer["Metal1"]).each()), key=lambda b: b.left)
        width, height = active.width(), active.height()
        y0 = sy + DEVICE_Y
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0 - active.left, y0 - active.bottom)))
        tap_width = tap_width or width

        # Substrate tap
        taps = (tap_width - 140 + 200) // 360
        first_tap = (tap_width - 360 * taps + 200) // 2
        box("Activ", x0, sy + TAP_Y, x0 + tap_width, sy + TAP_Y + 300)
        box("pSD", x0 - 150, sy + TAP_Y - 150, x0 + tap_width + 150, sy + TAP_Y + 450)
        for n in range(taps):
            cx = x0 + first_tap + 360 * n
            box("Cont", cx, sy + TAP_Y + 70, cx + 160, sy + TAP_Y + 230)
        box("Metal1", x0, sy + TAP_Y + 20, x0 + tap_width, sy + TAP_Y + 280)

        # Gate contacts along the poly head
        contact_y = y0 + height + 250
        bar_y = contact_y + 80
        contacts = (poly.width() - 140 + 200) // 360
        first_contact = x0 + poly.left + (poly.width() - 360 * contacts + 200) // 2
        box("GatPoly", x0 + poly.left, y0 + height, x0 + poly.right, y0 + height + 480)
        for n in range(contacts):
            box("Cont", first_contact + 360 * n, contact_y, first_contact + 360 * n + 160, contact_y + 160)
        gate_left, gate_right = first_contact - 50, first_contact + 360 * contacts - 150
        gate_x = (gate_left + gate_right) // 2
        gate_left, gate_right = min(gate_left, gate_x - 200), max(gate_right, gate_x + 200)
        box("Metal1", gate_left, bar_y - 130, gate_right, bar_y + 130)

        strips = [pya.Box(x0 + s.left, y0 + s.bottom, x0 + s.right, y0 + s.top) for s in (source, drain)]
        if dummy:
            # Gate, drain and source on AVSS
            box("Metal1", strips[0].left, bar_y - 130, strips[1].right, bar_y + 130)
            for strip in strips:
                box("Metal1", strip.left, strip.top - 10, strip.right, bar_y)
        if dummy or grounded:
            box("Metal1", strips[0].left, sy + TAP_Y + 20, strips[0].right, strips[0].bottom)
        return dict(x=x0, width=width, height=height, middle=y0 + height // 2, bar_y=bar_y, gate_x=gate_x,
                    gate_span=gate_right - gate_left, strips=strips, top=y0 + height + 480)

    def strip_via(strip, y, upper="Metal2"):
        """Via1 on a source or drain strip, stacked up to the given metal."""
        x = strip.center().x
        box("Metal1", x - 120, y - 250, x + 120, y + 250)
        via("Via1", x, y)
        stack = ["Metal2", "Metal3", "Metal4"]
        for name, cut in zip(stack[:stack.index(upper)], ("Via2", "Via3")):
            box(name, x - 145, y - 250, x + 145, y + 250)
            via(cut, x, y)
        return x

    def wire(metal, x0, x1, y, half=130):
        start, end = sorted((x0, x1))
        box(metal, start - 145, y - half, end + 145, y + half)

    def tap_rail(x0, tap_width, sy, offsets):
        y = sy + TAP_Y + 150
        box("Metal2", x0, y - 130, x0 + tap_width, y + 130)
        for offset in offsets:
            via("Via1", x0 + tap_width // 2 + offset, y)
        avss_stack(x0 + tap_width // 2, y)

    quarter = device(MSB.QUARTER_W, MSB.QUARTER_L)
    long_cascode = device(1.0, 6.4)
    column_tap = long_cascode.bbox_per_layer(layer["Activ"]).width()
    risers = {}

    def riser(net, y):
        risers.setdefault(net, []).append(y)

    # Quarter group, each site as in the MSB array
    active = quarter.bbox_per_layer(layer["Activ"])
    dev_x = (PITCH - active.width()) // 20 * 10
    channel = GRID * PITCH + CHANNEL_GAP
    channel_y = {net: channel + TRACK_PITCH * n for n, net in enumerate(GAP_NETS)}
    channel_x = {}
    for column in range(GRID):
        for row in range(GRID):
            sx, sy = column * PITCH, row * PITCH
            net = QUARTERS.get((column, row))
            site = tile(quarter, sx + dev_x, sy, dummy=net is None, grounded=True)

            # AVSS: row rail on Metal2, column strap on Metal3, stack to TopMetal1
            box("Metal2", sx, sy + TAP_Y + 20, sx + PITCH, sy + TAP_Y + 280)
            for offset in (-1200, 0, 1200):
                via("Via1", sx + dev_x + active.width() // 2 + offset, sy + TAP_Y + 150)
            box("Metal3", sx + MSB.STRAP[0], sy, sx + MSB.STRAP[1], sy + PITCH)
            avss_stack(sx + STRAP_CENTRE, sy + TAP_Y + 150, pads=("Metal4", "Metal5"))

            # VBN rail
            bar_y = site["bar_y"]
            rail_left = -MSB.VBN_BAR[1] if column == 0 else sx
            rail_right = GRID * PITCH + MSB.VBN_BAR[1] if column == GRID - 1 else sx + PITCH
            box("Metal2", rail_left, bar_y - 150, rail_right, bar_y + 150)
            if net is None:
                continue
            for offset in (-1000, 0, 1000):
                via("Via1", site["gate_x"] + offset, bar_y)

            # Drain to a track of the column, up to the channel
            drain = site["strips"][1]
            dx, middle = drain.center().x, site["middle"]
            tx = sx + MSB.FIRST_TRACK + TRACK_PITCH * (row - 1)
            box("Metal1", dx - 120, middle - 250, dx + 120, middle + 250)
            via("Via1", dx, middle)
            wire("Metal2", dx, tx, middle)
            via("Via2", tx, middle)
            box("Metal3", tx - TRACK_WIDTH // 2, middle - 200, tx + TRACK_WIDTH // 2, channel_y[net] + 200)
            via("Via3", tx, channel_y[net])
            channel_x[net] = min(channel_x.get(net, tx), tx)
            top.shapes(layout.layer(10, 25)).insert(pya.Text(net, dx, middle))

        box("TopMetal1", column * PITCH + STRAP_CENTRE - TM1_STRAP // 2, 0,
            column * PITCH + STRAP_CENTRE + TM1_STRAP // 2, GRID * PITCH)

    # VBN bars joining the row rails at both sides
    bar_width = MSB.VBN_BAR[1] - MSB.VBN_BAR[0]
    rails = [row * PITCH + DEVICE_Y + active.height() + 330 for row in range(GRID)]
    for x in (-MSB.VBN_BAR[1], GRID * PITCH + MSB.VBN_BAR[0]):
        box("Metal3", x, rails[0] - 150, x + bar_width, rails[-1] + 150)
        for y in rails:
            via("Via2", x + bar_width // 2, y)
    pin("Metal3", "VBN", -MSB.VBN_BAR[1], rails[0] - 150, -MSB.VBN_BAR[0], rails[0] + 850)

    # Metal3 risers beside the cascode column: VBC and the quarters' drains
    gap_left = GRID * PITCH + MSB.VBN_BAR[1] + CLEARANCE
    gap_x = {net: gap_left + TRACK_PITCH * n for n, net in enumerate(GAP_NETS)}
    cascode_x = gap_x[GAP_NETS[-1]] + CLEARANCE
    riser_x = {net: cascode_x + column_tap + CLEARANCE + TRACK_PITCH * n for n, net in enumerate(RISER_NETS)}
    switch_x = riser_x[RISER_NETS[-1]] + CLEARANCE
    switch_width = device(1.0, 0.45).bbox_per_layer(layer["Activ"]).width()
    output_x = {net: switch_x + switch_width + CLEARANCE + TRACK_PITCH * n for n, net in enumerate(OUTPUT_NETS)}
    right_edge = output_x[OUTPUT_NETS[-1]] + EDGE

    # Cascode column: bit 3 and bit 2, then the split between two dummies
    rows = [("D3", "T3", device(1.5, 0.6)), ("D2", "T2", device(0.75, 0.6)), (None, None, long_cascode)]
    rows += [("D01", net, long_cascode) for net in SPLIT] + [(None, None, long_cascode)]
    sy = 0
    for source_net, drain_net, cell in rows:
        site = tile(cell, cascode_x, sy, tap_width=column_tap, dummy=source_net is None)
        tap_rail(cascode_x, column_tap, sy, (-1200, 0, 1200))
        bar_y = site["bar_y"]
        vias = (-1000, 0, 1000) if site["gate_span"] > 2400 else (0,)
        wire("Metal2", gap_x["VBC"], site["gate_x"] + vias[-1], bar_y, half=150)
        via("Via2", gap_x["VBC"], bar_y)
        riser("VBC", bar_y)
        if source_net is not None:
            for offset in vias:
                via("Via1", site["gate_x"] + offset, bar_y)
            middle = site["middle"]
            x = strip_via(site["strips"][0], middle)
            wire("Metal2", gap_x[source_net], x, middle)
            via("Via2", gap_x[source_net], middle)
            riser(source_net, middle)

            # The split's drains all reach over every riser of the split, so that they load alike
            x = strip_via(site["strips"][1], middle, upper="Metal4")
            far = riser_x["TN"] if source_net == "D01" else riser_x[drain_net]
            wire("Metal4", x, far, middle)
            via("Via3", riser_x[drain_net], middle)
            riser(drain_net, middle)
        sy = site["top"] + ROW_GAP - TAP_Y + 150
    column_top = sy

    # Switch column
    sy = 0
    for left_net, right_net, gate, w, l in SWITCHES:
        site = tile(device(w, l), switch_x, sy)
        tap_rail(switch_x, site["width"], sy, (0,))
        middle, bar_y = site["middle"], site["bar_y"]
        x = strip_via(site["strips"][0], middle)
        wire("Metal2", riser_x[left_net], x, middle)
        via("Via2", riser_x[left_net], middle)
        riser(left_net, middle)
        x = strip_via(site["strips"][1], middle)
        wire("Metal2", x, output_x[right_net], middle)
        via("Via2", output_x[right_net], middle)
        riser(right_net, middle)
        via("Via1", site["gate_x"], bar_y)
        if gate in OUTPUT_NETS:
            wire("Metal2", site["gate_x"], output_x[gate], bar_y, half=150)
            via("Via2", output_x[gate], bar_y)
            riser(gate, bar_y)
        else:
            box("Metal2", site["gate_x"] - 145, bar_y - 150, right_edge, bar_y + 150)
            pin("Metal2", gate, right_edge - 400, bar_y - 150, right_edge, bar_y + 150)
        sy = site["top"] + ROW_GAP - TAP_Y + 150
    switch_top = sy

    # Channel from the quarters' tracks to the risers, and VBC out to the left edge
    top_edge = max(column_top, switch_top, channel_y[GAP_NETS[-1]] + 1000)
    for net in GAP_NETS:
        y = channel_y[net]
        start = -MSB.VBN_BAR[1] + 145 if net == "VBC" else channel_x[net]
        wire("Metal4", start, gap_x[net], y, half=TRACK_WIDTH // 2)
        via("Via3", gap_x[net], y)
        riser(net, y)
    pin("Metal4", "VBC", -MSB.VBN_BAR[1], channel_y["VBC"] - TRACK_WIDTH // 2,
        -MSB.VBN_BAR[1] + 400, channel_y["VBC"] + TRACK_WIDTH // 2)

    # Risers, with the outputs carried up to the top edge
    places = {**gap_x, **riser_x, **output_x}
    for net, ys in risers.items():
        x = places[net]
        high = top_edge if net in OUTPUT_NETS else max(ys) + 200
        box("Metal3", x - TRACK_WIDTH // 2, min(ys) - 200, x + TRACK_WIDTH // 2, high)
    for net in OUTPUT_NETS:
        x = output_x[net]
        pin("Metal3", net, x - TRACK_WIDTH // 2, top_edge - 400, x + TRACK_WIDTH // 2, top_edge)

    # TopMetal1 over both columns, the collector bar over the bottom ring row, and the return strap to the AVSS pin
    straps = [(cascode_x + column_tap // 2, column_top), (switch_x + switch_width // 2, switch_top)]
    for x, height in straps:
        box("TopMetal1", x - TM1_STRAP // 2, 0, x + TM1_STRAP // 2, height)
    left, right = STRAP_CENTRE - TM1_STRAP // 2, straps[-1][0] + TM1_STRAP // 2
    box("TopMetal1", left, 0, right, COLLECTOR_HEIGHT)
    centre = GRID * PITCH // 2
    box("TopMetal1", centre - RETURN_WIDTH // 2, -RETURN_LENGTH, centre + RETURN_WIDTH // 2, 0)
    pin("TopMetal1", "AVSS", centre - RETURN_WIDTH // 2, -RETURN_LENGTH, centre + RETURN_WIDTH // 2,
        1000 - RETURN_LENGTH)

    box("ThickGateOx", 0, 0, switch_x + switch_width + 500, max(column_top, switch_top))
    layout.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/tarseq_lsb_array.gds")
    parser.add_argument("--avss-ohm", action="store_true", help="print the AVSS return of each quarter and exit")
    parser.add_argument("--centroids", action="store_true", help="print each bit's centroid and exit")
    args = parser.parse_args()
    if args.avss_ohm:
        for site, net in sorted(QUARTERS.items()):
            print(f"quarter {net} at site {site}: {avss_return_ohm(site):.4f} ohm on TopMetal1")
        print(f"largest: {avss_return_ohm():.4f} ohm")
        return
    if args.centroids:
        for bit, (x, y) in bit_centroids().items():
            print(f"bit {bit}: ({x:+.3f}, {y:+.3f}) um from the group centre")
        return
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    draw(args.gds)


if __name__ == "__main__":
    main()
