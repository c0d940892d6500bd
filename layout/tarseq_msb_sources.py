"""Layout of tarseq_msb_sources, the 63 MSB unit sources of four quarters each, with the kit's nmosHV PCell."""

import argparse
import math
import os
import sys

QUARTER_W = 1.35
QUARTER_L = 3.93

# Unit u takes the four sites (x, y), (-y, x), (-x, -y) and (y, -x) about the
# centre of the 16 x 16 grid. Such a set cancels every linear gradient and the
# xy and x^2 - y^2 parts of a quadratic one. The radial part x^2 + y^2 is left.
# It is a static error that the 27 C measurement sees, so the AFPS order
# compensates it in the INL, but it stays in the DNL.
#
# The table gives the unit of each orbit by its site in the upper right
# quadrant, column a = 0..7 from the centre to the right and row b = 7..0 from
# the top. The orbits were ranked by radius and dealt alternately from the
# inside and the outside, so neighbouring units differ in radius. The corner
# orbit (-) holds the four spare dummies.
UNIT_MAP = """
39 35 29 21 13  7  3  -
62 55 51 43 27 17  9  1
44 48 56 61 47 31 15  5
30 34 40 50 60 45 25 11
16 22 26 38 52 59 41 19
 8 12 18 28 42 58 49 23
 2  6 14 24 36 54 53 33
 0  4 10 20 32 46 57 37
"""

# Lengths in nm
TRACK_WIDTH = 200
TRACK_PITCH = 420
FIRST_TRACK = 700
STRAP = (0, 380)
STRAP_CENTRE = 190
TM1_STRAP = 1700
VBN_BAR = (900, 1400)
CHANNEL_GAP = 1000

# AVSS return to the pin, on TopMetal1. Its typical sheet resistance is the
# RPSQ of TopMetal1 in $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf.
TM1_OHM_SQUARE = 0.018
COLLECTOR_HEIGHT = 7000
RETURN_WIDTH = 20000
RETURN_LENGTH = 4000
ARRAY_CURRENT = 1.0e-3


def site_pitch():
    """The square site: the 16 drain tracks of a column, or the quarter with its tap and rails."""
    width = round(QUARTER_L * 1000) + 680
    height = round(QUARTER_W * 1000) + 1930
    tracks = FIRST_TRACK + 15 * TRACK_PITCH + TRACK_WIDTH // 2 + 220 - STRAP[0]
    return 20 * math.ceil(max(tracks, width + 1500, height) / 20)


def track(row):
    """Track of the quarter in inner row 0..15, counted from the AVSS strap.

    The two quarters of a diagonal orbit share a column in rows r and 15 - r, which must not get neighbouring
    tracks: a unit's own neighbour would take the place of another net and lower its drain capacitance.
    """
    return row if row < 8 else 23 - row


def unit_sites():
    """{(column, row): unit} on the 18 x 18 grid of sites, the dummy ring at 0 and 17."""
    rows = [line.split() for line in UNIT_MAP.strip().splitlines()]
    sites = {}
    for b, row in enumerate(reversed(rows)):
        for a, entry in enumerate(row):
            if entry == "-":
                continue
            x, y = 2 * a + 1, 2 * b + 1
            for u, v in ((x, y), (-y, x), (-x, -y), (y, -x)):
                sites[(u + 17) // 2, (v + 17) // 2] = int(entry)
    return sites


def avss_return_ohm():
    """The TopMetal1 strap from the collector bar to the AVSS pin, which every source current crosses."""
    return TM1_OHM_SQUARE * RETURN_LENGTH / RETURN_WIDTH


def avss_grid_mv():
    """Largest drop inside the grid at full current: half the collector bar, then one column strap of 16 quarters."""
    pitch = site_pitch()
    half_bar = TM1_OHM_SQUARE * (9 * pitch) / COLLECTOR_HEIGHT
    column = TM1_OHM_SQUARE * (18 * pitch) / TM1_STRAP
    return 1e3 * (ARRAY_CURRENT / 2 * half_bar / 2 + ARRAY_CURRENT / 16 * column / 2)


# The kit's drawing layers that the block scripts use
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0)}


class Canvas:
    """Boxes, square cuts and labelled pins in one cell, on the layers of LAYERS."""

    def __init__(self, pya, layout, top):
        self.pya, self.layout, self.top = pya, layout, top
        self.layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(self.pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, name, x, y, size=190):
        self.box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pin(self, metal, text, x0, y0, x1, y1):
        """A pin shape and its label, both on the metal's pin purpose."""
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(self.pya.Box(x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(number, 25)).insert(self.pya.Text(text, (x0 + x1) // 2, (y0 + y1) // 2))


class Site:
    """One quarter's site as the array draws it: the device, its tap and source strap, the AVSS row rail, column
    strap and stack up to TopMetal1, and the gate head with its contacts and Metal1 bar. The bias draws its
    replica on the same site."""

    def __init__(self, canvas, quarter):
        self.pya, self.top, self.quarter, self.box, self.via = canvas.pya, canvas.top, quarter, canvas.box, canvas.via
        layer = canvas.layer

        # Quarter geometry as the PCell draws it, Activ from (0, 0)
        self.active = quarter.bbox_per_layer(layer["Activ"])
        self.poly = quarter.bbox_per_layer(layer["GatPoly"])
        self.source, self.drain = sorted((shape.box for shape in quarter.shapes(layer["Metal1"]).each()),
                                         key=lambda b: b.left)
        self.width, self.height = self.active.width(), self.active.height()
        self.dev_x, self.dev_y = (site_pitch() - self.width) // 20 * 10, 1350
        self.tap_y = 500
        self.middle = self.dev_y + self.height // 2
        self.contact_y = self.dev_y + self.height + 250
        self.bar_y = self.contact_y + 80
        self.contacts = (self.poly.width() - 140 + 200) // 360
        self.first_contact = self.poly.left + (self.poly.width() - 360 * self.contacts + 200) // 2
        self.taps = (self.width - 140 + 200) // 360
        self.first_tap = (self.width - 360 * self.taps + 200) // 2

    def draw(self, sx, sy):
        """The site with its lower left corner at (sx, sy). Returns the device's corner and the gate bar's ends."""
        box, via, pitch = self.box, self.via, site_pitch()
        width, height, source, poly = self.width, self.height, self.source, self.poly
        tap_y, contact_y, bar_y = self.tap_y, self.contact_y, self.bar_y
        x0, y0 = sx + self.dev_x, sy + self.dev_y
        self.top.insert(self.pya.CellInstArray(self.quarter.cell_index(),
                                               self.pya.Trans(x0 - self.active.left, y0 - self.active.bottom)))

        # Substrate tap under the quarter, and the source down to it
        box("Activ", x0, sy + tap_y, x0 + width, sy + tap_y + 300)
        box("pSD", x0 - 150, sy + tap_y - 150, x0 + width + 150, sy + tap_y + 450)
        for n in range(self.taps):
            cx = x0 + self.first_tap + 360 * n
            box("Cont", cx, sy + tap_y + 70, cx + 160, sy + tap_y + 230)
        box("Metal1", x0, sy + tap_y + 20, x0 + width, sy + tap_y + 280)
        box("Metal1", x0 + source.left, sy + tap_y + 20, x0 + source.right, y0 + source.bottom)

        # AVSS: row rail on Metal2, column strap on Metal3, stack to the TopMetal1 strap
        box("Metal2", sx, sy + tap_y + 20, sx + pitch, sy + tap_y + 280)
        for offset in (-1200, 0, 1200):
            via("Via1", x0 + width // 2 + offset, sy + tap_y + 150)
        box("Metal3", sx + STRAP[0], sy, sx + STRAP[1], sy + pitch)
        stack = (sx + STRAP_CENTRE, sy + tap_y + 150)
        for name in ("Via2", "Via3", "Via4"):
            via(name, *stack)
        for name in ("Metal4", "Metal5"):
            box(name, stack[0] - 310, stack[1] - 310, stack[0] + 310, stack[1] + 310)
        via("TopVia1", *stack, size=420)

        # Gate contacts along the poly head
        box("GatPoly", x0 + poly.left, y0 + height, x0 + poly.right, y0 + height + 480)
        for n in range(self.contacts):
            cx = x0 + self.first_contact + 360 * n
            box("Cont", cx, sy + contact_y, cx + 160, sy + contact_y + 160)
        gate_left, gate_right = x0 + self.first_contact - 50, x0 + self.first_contact + 360 * self.contacts - 150
        box("Metal1", gate_left, sy + bar_y - 130, gate_right, sy + bar_y + 130)
        return x0, y0, gate_left, gate_right


def draw(path):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tarseq_msb_sources")
    quarter = layout.create_cell("nmosHV", "SG13_dev", {
        "w": f"{QUARTER_W}u", "l": f"{QUARTER_L}u", "ng": 1, "model": "sg13_hv_nmos"})
    canvas = Canvas(pya, layout, top)
    box, via, pin = canvas.box, canvas.via, canvas.pin

    site = Site(canvas, quarter)
    source, drain = site.source, site.drain
    pitch = site_pitch()
    middle, bar_y = site.middle, site.bar_y
    sites = unit_sites()
    channel = 18 * pitch + CHANNEL_GAP + TRACK_PITCH
    track_top = channel + 64 * TRACK_PITCH + 200

    for column in range(18):
        for row in range(18):
            sx, sy = column * pitch, row * pitch
            unit = sites.get((column, row))
            x0, y0, gate_left, gate_right = site.draw(sx, sy)

            # VBN rail of the row
            rail_left = -VBN_BAR[1] if column == 0 else sx
            rail_right = 18 * pitch + VBN_BAR[1] if column == 17 else sx + pitch
            box("Metal2", rail_left, sy + bar_y - 150, rail_right, sy + bar_y + 150)

            if unit is None:
                # Dummy: gate, drain and source on AVSS
                box("Metal1", x0 + source.left, sy + bar_y - 130, x0 + drain.right, sy + bar_y + 130)
                for strip in (source, drain):
                    box("Metal1", x0 + strip.left, y0 + strip.top - 10, x0 + strip.right, sy + bar_y)
            else:
                for offset in (-1000, 0, 1000):
                    via("Via1", (gate_left + gate_right) // 2 + offset, sy + bar_y)

            if 1 <= column <= 16 and 1 <= row <= 16:
                # Drain to this row's track of the column; a spare dummy ties its track to AVSS
                dx = x0 + (drain.left + drain.right) // 2
                tx = sx + FIRST_TRACK + TRACK_PITCH * track(row - 1)
                box("Metal1", dx - 120, sy + middle - 250, dx + 120, sy + middle + 250)
                via("Via1", dx, sy + middle)
                start, end = sorted((dx, tx))
                start = min(start, end - 310)
                box("Metal2", start - 145, sy + middle - 130, end + 145, sy + middle + 130)
                via("Via2", tx, sy + middle)
                if unit is not None:
                    # LVS holds this label to the jumper's net, and the placement test reads the unit from it
                    top.shapes(layout.layer(10, 25)).insert(pya.Text(f"D{unit}", dx, sy + middle))
                    via("Via3", tx, channel + TRACK_PITCH * (unit + 1))
                else:
                    for guard in (0, 64):
                        via("Via3", tx, channel + TRACK_PITCH * guard)

        box("TopMetal1", column * pitch + STRAP_CENTRE - TM1_STRAP // 2, 0,
            column * pitch + STRAP_CENTRE + TM1_STRAP // 2, 18 * pitch)
        if 1 <= column <= 16:
            for position in range(16):
                tx = column * pitch + FIRST_TRACK + TRACK_PITCH * position
                box("Metal3", tx - TRACK_WIDTH // 2, 0, tx + TRACK_WIDTH // 2, track_top)

    # Drain channel, one Metal4 track a unit over the full width between two AVSS guards that the spare tracks tie
    for position in range(65):
        y = channel + TRACK_PITCH * position
        box("Metal4", 0, y - TRACK_WIDTH // 2, 18 * pitch, y + TRACK_WIDTH // 2)
        if 1 <= position <= 63:
            pin("Metal4", f"D{position - 1}", 0, y - TRACK_WIDTH // 2, 400, y + TRACK_WIDTH // 2)

    # VBN bars joining the row rails at both sides
    low, high = bar_y - 150, 17 * pitch + bar_y + 150
    for x in (-VBN_BAR[1], 18 * pitch + VBN_BAR[0]):
        box("Metal3", x, low, x + VBN_BAR[1] - VBN_BAR[0], high)
        for row in range(18):
            via("Via2", x + (VBN_BAR[1] - VBN_BAR[0]) // 2, row * pitch + bar_y)
    pin("Metal3", "VBN", -VBN_BAR[1], low, -VBN_BAR[0], low + 1000)

    # Collector bar over the bottom ring row, and the return strap to the AVSS pin
    left, right = STRAP_CENTRE - TM1_STRAP // 2, 17 * pitch + STRAP_CENTRE + TM1_STRAP // 2
    box("TopMetal1", left, 0, right, COLLECTOR_HEIGHT)
    centre = (left + right) // 2
    box("TopMetal1", centre - RETURN_WIDTH // 2, -RETURN_LENGTH, centre + RETURN_WIDTH // 2, 0)
    pin("TopMetal1", "AVSS", centre - RETURN_WIDTH // 2, -RETURN_LENGTH, centre + RETURN_WIDTH // 2, 1000 - RETURN_LENGTH)

    box("ThickGateOx", 0, 0, 18 * pitch, 18 * pitch)
    layout.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/tarseq_msb_sources.gds")
    parser.add_argument("--avss-ohm", action="store_true", help="print the shared AVSS return resistance and exit")
    args = parser.parse_args()
    if args.avss_ohm:
        ohm = avss_return_ohm()
        print(f"AVSS return shared by the array: {ohm:.4f} ohm, {ohm * ARRAY_CURRENT * 1e3:.4f} mV at {ARRAY_CURRENT * 1e3:.1f} mA")
        print(f"largest further drop inside the TopMetal1 grid: {avss_grid_mv():.3f} mV")
        return
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    draw(args.gds)


if __name__ == "__main__":
    main()
