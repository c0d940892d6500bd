"""Pins of the drawn MSB switch block, and its D tracks against the array's."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/tarseq_msb_switches.py"
GDS = ROOT / "build/gds/tarseq_msb_switches.gds"
ARRAY_GDS = ROOT / "build/gds/tarseq_msb_sources.gds"

# The array's drain channel, in its own coordinates (nm)
ARRAY_D0_Y = 133600
ARRAY_PITCH = 420


def script():
    spec = importlib.util.spec_from_file_location("tarseq_msb_switches", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pins(path, layer):
    """{name: (x, y)} of the labels on a pin text layer of the top cell."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts)}


def test_offset_lands_on_the_array_tracks():
    layout = script()
    dx, dy = layout.ARRAY_OFFSET
    assert layout.RIGHT_EDGE + dx == 0
    for unit in range(layout.UNITS):
        assert layout.track_y(unit) + dy == ARRAY_D0_Y + ARRAY_PITCH * unit


def test_fan_out_is_nested():
    # A track that turns further out than another on its side must also turn further right, or the two cross
    layout = script()
    for side in (range(layout.PIVOT, layout.UNITS), range(layout.PIVOT, -1, -1)):
        columns = [layout.turn_x(unit) for unit in side]
        assert columns == sorted(set(columns))
        assert all(abs(layout.tile_d_y(u) - layout.track_y(u)) < abs(layout.tile_d_y(v) - layout.track_y(v))
                   for u, v in zip(list(side), list(side)[1:]))


def test_drawn_pins():
    if not GDS.exists():
        pytest.skip(f"{GDS.relative_to(ROOT)} is missing: run layout/tarseq_msb_switches.py")
    layout = script()
    drains = {name: place for name, place in pins(GDS, (50, 25)).items() if name.startswith("D")}
    assert sorted(drains) == sorted(f"D{unit}" for unit in range(layout.UNITS))
    assert {x for x, _ in drains.values()} == {layout.RIGHT_EDGE - 200}
    heights = [drains[f"D{unit}"][1] for unit in range(layout.UNITS)]
    assert all(b - a == ARRAY_PITCH for a, b in zip(heights, heights[1:]))

    gates = pins(GDS, (10, 25))
    for name in ("SWP", "SWN"):
        points = [gates[f"{name}{unit}"] for unit in range(layout.UNITS)]
        assert {x for x, _ in points} == {200}
        assert [y for _, y in points] == sorted(y for _, y in points)


def test_drain_pins_meet_the_array():
    if not GDS.exists() or not ARRAY_GDS.exists():
        pytest.skip("both blocks must be drawn")
    dx, dy = script().ARRAY_OFFSET
    ours = {name: place for name, place in pins(GDS, (50, 25)).items() if name.startswith("D")}
    theirs = pins(ARRAY_GDS, (50, 25))
    for name, (x, y) in ours.items():
        # Our pin ends at the edge where the array's begins, both 0.4 um long
        assert (x + dx + 400, y + dy) == theirs[name]
