"""Layout of tarseq_msb_switches, the cascodes and steering pairs of the 63 MSB units, with the kit's nmosHV PCell."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tarseq_msb_sources as array  # noqa: E402

UNITS = 63

# Lengths in nm
TILE_PITCH = 3500
ACTIVE_Y = 1350
SWITCH_X = 3000
TAP = (200, 500)
STACK_Y = 1050
T_BAR_Y = 1150
D_LINE_Y = 350
HEAD = 480
AVSS_STRAP = (4400, 5400)
VBC_RAIL = 400
SHIELD_Y = (600, 1300)
PLATE_LEFT = 500
BALANCE_TOP = 1950
SWP_PLATE = (2810, 3500)
# AVSS rail on Metal4, right of the OUTN bus so that it does not load OUTN alone
AVSS_RAIL = (10600, 11100)

# OUTP and OUTN run the full column on TopMetal1. At 4.4 um wide each is 0.9 ohm end to end, 0.2 % of the
# 400 ohm load (--bus-ohm). The sheet resistance is the typical RPSQ of TopMetal1 in
# $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf.
BUS_WIDTH = 4400
OUTN_BUS_X = 6100
TM1_OHM_SQUARE = 0.018
LOAD_OHM = 400

# D tracks at the pitch of the array's drain channel, fanned out from the middle track
TRACK_WIDTH = 200
TRACK_PITCH = 420
PIVOT = 31
# The fan-out starts right of the OUTN bus. Under it, the D wires coupled 10 fF to OUTN against 0.3 fF to OUTP,
# and each output step kicked every drain, whose slow recovery showed at the outputs for 20 ns.
FAN_X = 11500

# Below its drain channel the array's VBN bar, TopMetal1 straps and stack pads reach up to 1.4 um left of its
# D pins, so only the D tracks come within 2.5 um of the right edge.
EDGE_CLEARANCE = 2500
RIGHT_EDGE = FAN_X + PIVOT * TRACK_PITCH + EDGE_CLEARANCE

# Origin of this block in the MSB array's coordinates, which puts the right edge on the array's left edge
# (x = 0) and D0 on the array's D0 track at y = 133.60 um
ARRAY_OFFSET = (-27020, 36420)


def tile_d_y(unit):
    """Height of the tile's D line, where the fan-out starts."""
    return unit * TILE_PITCH + ACTIVE_Y + D_LINE_Y


def track_y(unit):
    """Height of the D pin at the right edge, 0.42 um apart with the middle track level with its tile."""
    return tile_d_y(PIVOT) + (unit - PIVOT) * TRACK_PITCH


def turn_x(unit):
    """Column where the track turns. Outer tracks turn further right, so that no two wires on one layer cross."""
    return FAN_X + abs(unit - PIVOT) * TRACK_PITCH


def bus_ohm():
    """End-to-end resistance of one output bus."""
    return TM1_OHM_SQUARE * UNITS * TILE_PITCH / BUS_WIDTH


def draw(path):
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [kit, kit + "/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tarseq_msb_switches")
    switch = layout.create_cell("nmosHV", "SG13_dev", {"w": "1.5u", "l": "0.45u", "ng": 1, "model": "sg13_hv_nmos"})
    cascode = layout.create_cell("nmosHV", "SG13_dev", {"w": "3u", "l": "0.6u", "ng": 2, "model": "sg13_hv_nmos"})
    canvas = array.Canvas(pya, layout, top)
    layer, box, via, pin = canvas.layer, canvas.box, canvas.via, canvas.pin

    def pad(name, x, y, size=400):
        box(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def strips(cell):
        return sorted((shape.box for shape in cell.shapes(layer["Metal1"]).each()), key=lambda b: b.left)

    def gates(cell):
        return sorted((shape.box for shape in cell.shapes(layer["GatPoly"]).each()), key=lambda b: b.left)

    # One diffusion, OUTP | SWP | T | VBC | D | VBC | T | SWN | OUTN. The instances overlap on the shared
    # source and drain, where both PCells draw the same Activ, contacts and Metal1.
    switch_strips, cascode_strips = strips(switch), strips(cascode)
    cascode_x = SWITCH_X + switch_strips[1].left - cascode_strips[0].left
    right_x = cascode_x + cascode_strips[2].left - switch_strips[0].left
    height = switch.bbox_per_layer(layer["Activ"]).height()
    top_y = ACTIVE_Y + height

    def centre(x, strip):
        return x + (strip.left + strip.right) // 2

    outp_x, t_left = centre(SWITCH_X, switch_strips[0]), centre(SWITCH_X, switch_strips[1])
    d_x, t_right = centre(cascode_x, cascode_strips[1]), centre(cascode_x, cascode_strips[2])
    outn_x = centre(right_x, switch_strips[1])
    left_gate = gates(switch)[0].moved(SWITCH_X, 0)
    right_gate = gates(switch)[0].moved(right_x, 0)
    cascode_gates = [gate.moved(cascode_x, 0) for gate in gates(cascode)]
    tap_left, tap_right = SWITCH_X, SWITCH_X + AVSS_STRAP[1]

    def head(left, right, edge, sign):
        """Poly head off the diffusion edge with a row of contacts and a Metal1 bar. Returns the via point."""
        box("GatPoly", left, edge + sign * 100, right, edge + sign * HEAD)
        count = max(1, (right - left - 140 + 200) // 360)
        first = (left + right) // 2 - (360 * count - 200) // 2
        contact_y = edge + 250 if sign > 0 else edge - 410
        for n in range(count):
            box("Cont", first + 360 * n, contact_y, first + 360 * n + 160, contact_y + 160)
        bar_left = min(first - 50, (left + right) // 2 - 200)
        bar_right = max(first + 360 * count - 150, (left + right) // 2 + 200)
        box("Metal1", bar_left, contact_y - 50, bar_right, contact_y + 210)
        return (left + right) // 2, contact_y + 80

    for unit in range(UNITS):
        y0 = unit * TILE_PITCH
        for cell, x in ((switch, SWITCH_X), (cascode, cascode_x), (switch, right_x)):
            active = cell.bbox_per_layer(layer["Activ"])
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - active.left, y0 + ACTIVE_Y - active.bottom)))

        # Substrate tap along the tile, up to the AVSS strap
        box("Activ", tap_left, y0 + TAP[0], tap_right, y0 + TAP[1])
        box("pSD", tap_left - 150, y0 + TAP[0] - 150, tap_right + 150, y0 + TAP[1] + 150)
        for n in range((tap_right - tap_left - 140 + 200) // 360):
            box("Cont", tap_left + 70 + 360 * n, y0 + TAP[0] + 70, tap_left + 230 + 360 * n, y0 + TAP[0] + 230)
        box("Metal1", tap_left, y0 + TAP[0] + 20, tap_right, y0 + TAP[1] - 20)
        tap_y = y0 + (TAP[0] + TAP[1]) // 2
        box("Metal2", SWITCH_X + AVSS_STRAP[0], tap_y - 200, SWITCH_X + AVSS_STRAP[1], tap_y + 200)
        for offset in (250, 750):
            via("Via1", SWITCH_X + AVSS_STRAP[0] + offset, tap_y)
            via("Via2", SWITCH_X + AVSS_STRAP[0] + offset, tap_y)

        # Gates: SWP and VBC heads above the diffusion, SWN below
        swp = head(left_gate.left, left_gate.right, y0 + top_y, 1)
        vbc = head(cascode_gates[0].left, cascode_gates[-1].right, y0 + top_y, 1)
        swn = head(right_gate.left, right_gate.right, y0 + ACTIVE_Y, -1)
        for name, point in (("SWP", swp), ("SWN", swn)):
            via("Via1", *point)
            box("Metal2", 0, point[1] - 130, point[0] + 145, point[1] + 130)
            pin("Metal2", f"{name}{unit}", 0, point[1] - 130, 400, point[1] + 130)
        via("Via1", *vbc)
        pad("Metal2", *vbc)
        via("Via2", *vbc)
        pad("Metal3", *vbc)
        via("Via3", *vbc)

        # AVSS plate on Metal3 over the SWN wire, under the VBC rail and both buses, joined to the tap and to
        # the AVSS strap. Unshielded, the SWN crossings put 2 fF more on VBC than the SWP wires do, and a
        # full-scale step left VBC 3 mV off for tens of ns, which the replica passed on to VBN. Under OUTP
        # the plate reaches up to BALANCE_TOP, so that OUTP sees as much AVSS as OUTN does over the D sheet.
        box("Metal3", PLATE_LEFT, y0 + SHIELD_Y[0], FAN_X - 400, y0 + SHIELD_Y[1])
        box("Metal3", PLATE_LEFT, y0 + SHIELD_Y[0], d_x - 145 - 215, y0 + BALANCE_TOP)
        box("Metal3", SWITCH_X + AVSS_STRAP[0], y0 + TAP[0] - 50, SWITCH_X + AVSS_STRAP[1], y0 + SHIELD_Y[1])
        via("Via3", sum(AVSS_RAIL) // 2, y0 + sum(SHIELD_Y) // 2)

        # The same over the SWP wire, joined at the left edge. Under the OUTP bus alone, the SWP wires coupled
        # 7 fF to OUTP against 2.4 fF from SWN to OUTN, and the units turned off 15 ps slower than they
        # turned on.
        box("Metal3", PLATE_LEFT, y0 + SWP_PLATE[0], d_x - VBC_RAIL // 2 - 210, y0 + SWP_PLATE[1])
        box("Metal3", PLATE_LEFT, y0 + SHIELD_Y[0], PLATE_LEFT + 400, y0 + SWP_PLATE[1])

        # Shared drains of the cascode, joined over D
        bar_y = y0 + ACTIVE_Y + T_BAR_Y
        for x in (t_left, t_right):
            box("Metal1", x - 120, bar_y - 250, x + 120, bar_y + 250)
            via("Via1", x, bar_y)
        box("Metal2", t_left - 145, bar_y - 130, t_right + 145, bar_y + 130)

        # Output stacks, the same in every tile, up to the TopMetal1 buses
        stack_y = y0 + ACTIVE_Y + STACK_Y
        for x in (outp_x, outn_x):
            box("Metal1", x - 120, stack_y - 250, x + 120, stack_y + 250)
            for name in ("Via1", "Via2", "Via3", "Via4"):
                via(name, x, stack_y)
            for name in ("Metal2", "Metal3", "Metal4"):
                pad(name, x, stack_y)
            pad("Metal5", x, stack_y, 620)
            via("TopVia1", x, stack_y, size=420)

        # D line out on Metal3 to its column of the fan-out and on to its track. An AVSS sheet on Metal2 keeps
        # it off the SWN gate, the T strip and the OUTN strip below. Over the SWN gate, a full-scale step kicked
        # each drain by about 1 mV, and the drains' recovery showed at the outputs for 20 ns.
        line_y, pin_y, column = tile_d_y(unit), track_y(unit), turn_x(unit)
        box("Metal1", d_x - 120, line_y - 250, d_x + 120, line_y + 250)
        via("Via1", d_x, line_y)
        pad("Metal2", d_x, line_y)
        via("Via2", d_x, line_y)
        box("Metal3", d_x - 145, line_y - 130, column + TRACK_WIDTH // 2, line_y + 130)
        box("Metal2", d_x + 410, line_y - 250, FAN_X - 400, line_y + 250)
        box("Metal2", SWITCH_X + AVSS_STRAP[0], tap_y, SWITCH_X + AVSS_STRAP[0] + 400, line_y)
        low, high = min(line_y, pin_y) - 145, max(line_y, pin_y) + 145
        middle = (low + high) // 2
        low, high = min(low, middle - 360), max(high, middle + 360)
        box("Metal3", column - TRACK_WIDTH // 2, low, column + TRACK_WIDTH // 2, high)
        via("Via3", column, pin_y)
        box("Metal4", column - 145, pin_y - TRACK_WIDTH // 2, RIGHT_EDGE, pin_y + TRACK_WIDTH // 2)
        pin("Metal4", f"D{unit}", RIGHT_EDGE - 400, pin_y - TRACK_WIDTH // 2, RIGHT_EDGE, pin_y + TRACK_WIDTH // 2)

    # Rails and buses over the whole column
    column_top = UNITS * TILE_PITCH
    vbc_left = d_x - VBC_RAIL // 2
    box("Metal4", vbc_left, 0, vbc_left + VBC_RAIL, column_top)
    pin("Metal4", "VBC", vbc_left, 0, vbc_left + VBC_RAIL, 1000)
    box("Metal4", AVSS_RAIL[0], 0, AVSS_RAIL[1], column_top)
    pin("Metal4", "AVSS", AVSS_RAIL[0], 0, AVSS_RAIL[1], 1000)
    for name, left in (("OUTP", 0), ("OUTN", OUTN_BUS_X)):
        box("TopMetal1", left, 0, left + BUS_WIDTH, column_top)
        pin("TopMetal1", name, left, column_top - 2000, left + BUS_WIDTH, column_top)

    box("ThickGateOx", SWITCH_X - 500, -400, tap_right + 500, column_top)
    layout.write(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/tarseq_msb_switches.gds")
    parser.add_argument("--bus-ohm", action="store_true", help="print the resistance of an output bus and exit")
    args = parser.parse_args()
    if args.bus_ohm:
        ohm = bus_ohm()
        print(f"OUTP or OUTN bus, end to end: {ohm:.3f} ohm, {100 * ohm / LOAD_OHM:.2f} % of the {LOAD_OHM} ohm load")
        return
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    draw(args.gds)


if __name__ == "__main__":
    main()
