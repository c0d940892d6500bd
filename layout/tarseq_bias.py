"""Layout of tarseq_bias: the replica at the MSB array's site pitch, the cascode branch and the decoupling."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tarseq_msb_sources as array  # noqa: E402

# The replica faces the array across the block's right edge, so its sites are
# drawn as the array draws them. Inner rows 1 to 4 hold the 16 replica quarters
# and row 5 the cascode branch's four, with a ring of dummies around them.
COLUMNS = 6
ROWS = 7
REPLICA_ROWS = range(1, 5)
MIRROR_ROW = 5
CAP_SIDE = 36.5

# Lengths in nm
GRID_X = 47000
CAP_STEP = 39700
STRAP_LEFT = 39000
STRIP_GAP = 1500
BUS_GAP = 6000
BUS_PITCH = 800
BUS_NETS = ("REPLICA", "MIRROR", "VBC", "IREF", "VBN", "AVDD")
FEED_X = {"VBN": -2500, "VBC": -6500}
BUS_LEFT = -7500
CURRENT = 96e-6


def grid_right():
    return GRID_X + COLUMNS * array.site_pitch()


def return_ohm(x, y):
    """TopMetal1 from the AVSS pin along the collector bar to column x, then up its strap to height y."""
    pin_x = grid_right() - 1000
    bar = array.TM1_OHM_SQUARE * (pin_x - x) / array.COLLECTOR_HEIGHT
    if x < GRID_X:
        strap_width = GRID_X - STRAP_LEFT
    else:
        strap_width = array.TM1_STRAP
    rise = array.TM1_OHM_SQUARE * max(y - array.COLLECTOR_HEIGHT // 2, 0) / strap_width
    return bar + rise


def replica_return_ohm():
    """Mean over the 16 replica quarters, each taken at its source tap."""
    pitch = array.site_pitch()
    paths = [return_ohm(GRID_X + column * pitch + array.STRAP_CENTRE, row * pitch + 650)
             for column in range(1, 5) for row in REPLICA_ROWS]
    return sum(paths) / len(paths)


def cap_return_ohm():
    """To the middle of each cap's bottom plate, where the TopVia1 field sits."""
    centre = (STRAP_LEFT + GRID_X) // 2
    side = round(CAP_SIDE * 1000) + 1200
    return {net: return_ohm(centre, y + side // 2) for net, y in (("VBN", 0), ("VBC", CAP_STEP))}


def draw(path):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tarseq_bias")

    def pcell(name, **params):
        return layout.create_cell(name, "SG13_dev", params)

    quarter = pcell("nmosHV", w=f"{array.QUARTER_W}u", l=f"{array.QUARTER_L}u", ng=1, model="sg13_hv_nmos")
    cascode = pcell("nmosHV", w="3u", l="0.6u", ng=1, model="sg13_hv_nmos")
    diode = pcell("nmosHV", w="1.35u", l="5.89u", ng=1, model="sg13_hv_nmos")
    mirror = pcell("pmosHV", w="4u", l="2u", ng=1, model="sg13_hv_pmos")
    resistor = pcell("rppd", w="2u", l="2u", b=0, model="rppd")
    cap = pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u", model="cap_cmim")
    canvas = array.Canvas(pya, layout, top)
    layer, box, via, pin = canvas.layer, canvas.box, canvas.via, canvas.pin

    def place(cell, x, y, rotation=0):
        """Instance with its Activ (or body) corner at (x, y)."""
        trans = pya.Trans(rotation, False, 0, 0)
        body = cell.bbox_per_layer(layer["Activ"])
        if body.empty():
            body = cell.bbox_per_layer(layout.layer(128, 0))
        body = body.transformed(trans)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, x - body.left, y - body.bottom)))
        return x - body.left, y - body.bottom

    pitch = array.site_pitch()
    top_edge = CAP_STEP + round(CAP_SIDE * 1000) + 1200
    right = grid_right()
    strip_y = ROWS * pitch + STRIP_GAP
    bus_y = {net: strip_y + BUS_GAP + BUS_PITCH * index for index, net in enumerate(BUS_NETS)}

    def drop(x, y, net, width=160):
        """Metal1 from (x, y) up to the net's bus bar."""
        box("Metal1", x - width // 2, y, x + width // 2, bus_y[net] + 145)
        box("Metal1", x - 145, bus_y[net] - 145, x + 145, bus_y[net] + 145)
        via("Via1", x, bus_y[net])

    def gate_head(x0, y0, cell):
        """Poly head above the device with up to two centred contacts, returning the pad's centre."""
        active = cell.bbox_per_layer(layer["Activ"])
        poly = cell.bbox_per_layer(layer["GatPoly"])
        left, right_edge = x0 + poly.left - active.left, x0 + poly.right - active.left
        head = y0 + active.height()
        box("GatPoly", left, head, right_edge, head + 480)
        contacts = min(2, (poly.width() - 140 + 200) // 360)
        first = (left + right_edge - 360 * contacts + 200) // 2
        for n in range(contacts):
            box("Cont", first + 360 * n, head + 250, first + 360 * n + 160, head + 410)
        box("Metal1", first - 50, head + 200, first + 360 * contacts - 150, head + 460)
        return (first - 50 + first + 360 * contacts - 150) // 2, head + 330

    def mos(cell, x, y, drain, gate, source):
        place(cell, x, y)
        active = cell.bbox_per_layer(layer["Activ"])
        source_strip, drain_strip = sorted((shape.box for shape in cell.shapes(layer["Metal1"]).each()),
                                           key=lambda b: b.left)
        top_y = y + active.height() - 10
        if source == "AVSS":
            # Down onto the gate bar of the dummy below, which is tied to its tap
            sx = x + source_strip.center().x - active.left
            box("Metal1", sx - 80, dummy_bar, sx + 80, y + 10)
        else:
            drop(x + source_strip.center().x - active.left, top_y, source)
        drop(x + drain_strip.center().x - active.left, top_y, drain)
        gx, gy = gate_head(x, y, cell)
        drop(gx, gy, gate, width=260)

    site = array.Site(canvas, quarter)
    source, drain = site.source, site.drain
    middle, bar_y = site.middle, site.bar_y
    iref_bar = GRID_X - array.VBN_BAR[1]
    vbn_bar = iref_bar - 1000
    dummy_bar = (ROWS - 1) * pitch + bar_y
    tracks = {"REPLICA": array.FIRST_TRACK, "MIRROR": array.FIRST_TRACK + array.TRACK_PITCH}

    for column in range(COLUMNS):
        for row in range(ROWS):
            sx, sy = GRID_X + column * pitch, row * pitch
            inner = 1 <= column <= COLUMNS - 2 and 1 <= row <= MIRROR_ROW
            net = "MIRROR" if row == MIRROR_ROW else "REPLICA"
            x0, y0, gate_left, gate_right = site.draw(sx, sy)

            # Gate rail of the row
            if 1 <= row <= MIRROR_ROW:
                rail_left = (vbn_bar if row == MIRROR_ROW else iref_bar) if column == 0 else sx
                box("Metal2", rail_left, sy + bar_y - 150, sx + pitch, sy + bar_y + 150)

            if not inner:
                # Dummy: gate, drain and source on AVSS
                box("Metal1", x0 + source.left, sy + bar_y - 130, x0 + drain.right, sy + bar_y + 130)
                for strip in (source, drain):
                    box("Metal1", x0 + strip.left, y0 + strip.top - 10, x0 + strip.right, sy + bar_y)
                continue

            for offset in (-1000, 0, 1000):
                via("Via1", (gate_left + gate_right) // 2 + offset, sy + bar_y)

            # Drain to the column's track of its net
            dx = x0 + (drain.left + drain.right) // 2
            tx = sx + tracks[net]
            box("Metal1", dx - 120, sy + middle - 250, dx + 120, sy + middle + 250)
            via("Via1", dx, sy + middle)
            box("Metal2", tx - 145, sy + middle - 130, dx + 145, sy + middle + 130)
            via("Via2", tx, sy + middle)

        box("TopMetal1", GRID_X + column * pitch + array.STRAP_CENTRE - array.TM1_STRAP // 2, 0,
            GRID_X + column * pitch + array.STRAP_CENTRE + array.TM1_STRAP // 2, ROWS * pitch)
        if 1 <= column <= COLUMNS - 2:
            for net, start in (("REPLICA", 1), ("MIRROR", MIRROR_ROW)):
                tx = GRID_X + column * pitch + tracks[net]
                box("Metal3", tx - array.TRACK_WIDTH // 2, start * pitch,
                    tx + array.TRACK_WIDTH // 2, bus_y[net] + 200)
                via("Via2", tx, bus_y[net])

    # Gate bars at the grid's left side, up to the bus
    for net, x, rows in (("IREF", iref_bar, REPLICA_ROWS), ("VBN", vbn_bar, [MIRROR_ROW])):
        low = rows[0] * pitch + bar_y - 150
        box("Metal3", x, low, x + 500, bus_y[net] + 250)
        for row in rows:
            via("Via2", x + 250, row * pitch + bar_y)
        via("Via2", x + 250, bus_y[net])

    # Cascode branch and replica cascodes above the grid
    resistor_x = STRAP_LEFT + 1500
    origin = place(resistor, resistor_x, strip_y, rotation=1)
    heads = sorted((shape.box.transformed(pya.Trans(1, False, *origin))
                    for shape in resistor.shapes(layer["Metal1"]).each()), key=lambda b: b.left)
    for head, net in zip(heads, ("IREF", "VBN")):
        drop(head.center().x, head.top - 10, net, width=300)
    mos(diode, GRID_X + 1500, strip_y, "VBC", "VBC", "AVSS")
    for index in range(4):
        mos(cascode, GRID_X + 9500 + 2800 * index, strip_y, "IREF", "VBC", "REPLICA")
    left_pmos = GRID_X + 22000
    right_pmos = left_pmos + mirror.bbox_per_layer(layer["Activ"]).width() + 2000
    mos(mirror, left_pmos, strip_y, "MIRROR", "MIRROR", "AVDD")
    mos(mirror, right_pmos, strip_y, "VBC", "MIRROR", "AVDD")

    # Well tap of the mirror pair
    pmos_height = mirror.bbox_per_layer(layer["Activ"]).height()
    tap_x = right_pmos + mirror.bbox_per_layer(layer["Activ"]).width() + 800
    box("Activ", tap_x, strip_y, tap_x + 600, strip_y + pmos_height)
    for n in range((pmos_height - 140) // 360):
        box("Cont", tap_x + 220, strip_y + 100 + 360 * n, tap_x + 380, strip_y + 260 + 360 * n)
    box("Metal1", tap_x + 100, strip_y, tap_x + 500, strip_y + pmos_height)
    drop(tap_x + 300, strip_y + pmos_height - 10, "AVDD", width=400)
    box("NWell", left_pmos - 620, strip_y - 620, tap_x + 600 + 620, strip_y + pmos_height + 620)
    box("ThickGateOx", GRID_X, 0, right, strip_y + pmos_height + 1100)

    # Bus bars, pins at the right edge
    for net, y in bus_y.items():
        left = BUS_LEFT if net in FEED_X else STRAP_LEFT + 1000
        box("Metal2", left, y - 200, right, y + 200)
        if net in ("IREF", "VBN", "VBC", "AVDD"):
            pin("Metal2", net, right - 1000, y - 200, right, y + 200)

    # Decoupling, bottom plates on the AVSS strap, top plates fed from the left
    cap_box = cap.bbox()
    side = cap_box.width()
    plate = cap.bbox_per_layer(layer["TopMetal1"])
    for net, y in (("VBN", 0), ("VBC", CAP_STEP)):
        top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(-cap_box.left, y - cap_box.bottom)))
        box("Metal5", side - 100, y, STRAP_LEFT + 7000, y + side)
        for x in range(STRAP_LEFT + 800, STRAP_LEFT + 6500, 1000):
            for vy in range(y + 1000, y + side - 800, 1000):
                via("TopVia1", x, vy, 420)
        fx, fy = FEED_X[net], y + side // 2
        box("TopMetal1", fx - 1100, fy - 2000, plate.left - cap_box.left + 2000, fy + 2000)
        for dx in (-450, 450):
            via("TopVia1", fx + dx, fy, 420)
        box("Metal5", fx - 900, fy - 500, fx + 900, fy + 500)
        for cut, metal in (("Via4", "Metal4"), ("Via3", "Metal3")):
            for dx in (-250, 250):
                via(cut, fx + dx, fy)
            box(metal, fx - 500, fy - 300, fx + 500, fy + 300)
        box("Metal3", fx - 200, fy, fx + 200, bus_y[net] + 250)
        via("Via2", fx, bus_y[net])

    # AVSS on TopMetal1: strap beside the caps, collector bar under the grid, pin facing the array
    box("TopMetal1", STRAP_LEFT, 0, GRID_X, top_edge)
    box("TopMetal1", STRAP_LEFT, 0, right, array.COLLECTOR_HEIGHT)
    pin("TopMetal1", "AVSS", right - 2000, 0, right, array.COLLECTOR_HEIGHT)

    layout.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/tarseq_bias.gds")
    parser.add_argument("--avss-ohm", action="store_true", help="print the AVSS return resistances and exit")
    args = parser.parse_args()
    if args.avss_ohm:
        print(f"AVSS pin to the replica sources: {replica_return_ohm():.4f} ohm, "
              f"{replica_return_ohm() * CURRENT * 1e6:.2f} uV at {CURRENT * 1e6:.0f} uA")
        for net, ohm in cap_return_ohm().items():
            print(f"AVSS pin to the {net} cap: {ohm:.4f} ohm")
        return
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    draw(args.gds)


if __name__ == "__main__":
    main()
