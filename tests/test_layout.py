"""Placement of the drawn MSB source array, which LVS accepts in any order of quarters."""

import collections
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/tarseq_msb_sources.gds"
SCRIPT = ROOT / "layout/tarseq_msb_sources.py"
DRAIN_LABEL = (10, 25)


def quarters(path):
    """Centres of the quarter instances in nm, and {centre: unit} from the drain label on each one's jumper."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    boxes = [instance.bbox() for instance in top.each_inst() if instance.cell.name.startswith("nmosHV")]
    units = {}
    index = layout.find_layer(*DRAIN_LABEL)
    for shape in top.shapes(index).each(db.Shapes.STexts) if index is not None else []:
        point = db.Point(shape.text.x, shape.text.y)
        for box in boxes:
            if box.contains(point):
                units[box.center().x, box.center().y] = int(shape.text.string.lstrip("D"))
    return [(box.center().x, box.center().y) for box in boxes], units


def placement_problems(path, size=18, unit_count=63):
    """Faults of a size x size grid of quarters: a broken dummy ring, or a unit not point-symmetric about the centre."""
    centres, units = quarters(path)
    xs, ys = sorted({x for x, _ in centres}), sorted({y for _, y in centres})
    if len(xs) != size or len(ys) != size:
        return [f"the quarters lie on {len(xs)} x {len(ys)} places, not on a {size} x {size} grid"]
    problems = []
    count = collections.Counter(centres)
    for column, x in enumerate(xs):
        for row, y in enumerate(ys):
            ring = column in (0, size - 1) or row in (0, size - 1)
            if count[x, y] != 1:
                problems.append(f"{'ring' if ring else 'inner'} site ({column}, {row}) holds {count[x, y]} quarters")
            elif ring and (x, y) in units:
                problems.append(f"ring site ({column}, {row}) belongs to unit {units[x, y]}")

    # Coordinates are doubled so that the centre and the turns stay in whole nm
    cx, cy = xs[0] + xs[-1], ys[0] + ys[-1]
    members = collections.defaultdict(set)
    for (x, y), unit in units.items():
        members[unit].add((2 * x, 2 * y))
    for unit in range(unit_count):
        held = members.pop(unit, set())
        if len(held) != 4:
            problems.append(f"unit {unit} has {len(held)} quarters")
            continue
        if sum(x for x, _ in held) != 4 * cx or sum(y for _, y in held) != 4 * cy:
            problems.append(f"unit {unit} has its centroid off the array centre")
        if {(2 * cx - x, 2 * cy - y) for x, y in held} != held:
            problems.append(f"unit {unit} is not symmetric under a half turn")
        if {(cx + cy - y, cy - cx + x) for x, y in held} != held:
            problems.append(f"unit {unit} is not symmetric under a quarter turn")
    problems += [f"unit {unit} is not one of the {unit_count}" for unit in members]
    return problems


def small_array(path, swap=False):
    """A 6 x 6 grid: a dummy ring, units 0 to 2 on three orbits of the inner 4 x 4 and the corner orbit spare."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small_array")
    quarter = layout.create_cell("nmosHV")
    quarter.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 500))
    label = layout.layer(*DRAIN_LABEL)
    orbits = {(1, 1): 0, (3, 1): 1, (1, 3): 2}  # doubled offsets from the centre in the first quadrant
    sites = {}
    for (x, y), unit in orbits.items():
        for u, v in ((x, y), (-y, x), (-x, -y), (y, -x)):
            sites[(u + 5) // 2, (v + 5) // 2] = unit
    if swap:
        sites[3, 3], sites[4, 3] = sites[4, 3], sites[3, 3]
    for column in range(6):
        for row in range(6):
            x, y = 2000 * column, 2000 * row
            top.insert(db.CellInstArray(quarter.cell_index(), db.Trans(x, y)))
            if (column, row) in sites:
                top.shapes(label).insert(db.Text(f"D{sites[column, row]}", x + 500, y + 250))
    layout.write(str(path))


def test_drawn_array():
    assert GDS.exists(), f"{GDS.relative_to(ROOT)} is missing: run make layout"
    assert GDS.stat().st_mtime >= SCRIPT.stat().st_mtime, f"{GDS.relative_to(ROOT)} is older than its script: run make layout"
    assert placement_problems(GDS) == []


def test_swapped_quarters_are_caught(tmp_path):
    small_array(tmp_path / "good.gds")
    assert placement_problems(tmp_path / "good.gds", size=6, unit_count=3) == []
    small_array(tmp_path / "swapped.gds", swap=True)
    problems = placement_problems(tmp_path / "swapped.gds", size=6, unit_count=3)
    assert "unit 0 has its centroid off the array centre" in problems
    assert "unit 1 is not symmetric under a half turn" in problems
