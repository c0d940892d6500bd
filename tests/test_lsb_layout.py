"""Placement of the drawn LSB array: the quarter group and the column of split cascodes."""

import collections
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/tarseq_lsb_array.py"
DRAIN_LABEL = (10, 25)


def script():
    spec = importlib.util.spec_from_file_location("tarseq_lsb_array_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn(tmp_path):
    path = tmp_path / "tarseq_lsb_array.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(path)], check=True)
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def instances(layout, top, channel_length):
    """Centres in nm of the nmosHV instances whose Activ is the given length in nm plus the two contact strips."""
    activ = layout.find_layer(1, 0)
    found = []
    for instance in top.each_inst():
        width = instance.cell.bbox_per_layer(activ).width()
        if instance.cell.name.startswith("nmosHV") and width == channel_length + 680:
            found.append(instance.bbox().center())
    return found


def test_quarter_group(tmp_path):
    layout, top = drawn(tmp_path)
    centres = instances(layout, top, 3930)
    xs, ys = sorted({c.x for c in centres}), sorted({c.y for c in centres})
    assert (len(xs), len(ys), len(centres)) == (4, 4, 16)

    nets = collections.defaultdict(list)
    for shape in top.shapes(layout.find_layer(*DRAIN_LABEL)).each(db.Shapes.STexts):
        if not shape.text.string.startswith("D"):
            continue
        point = db.Point(shape.text.x, shape.text.y)
        site = min(centres, key=lambda c: c.sq_distance(point))
        nets[shape.text.string].append((xs.index(site.x), ys.index(site.y)))
    assert sorted(sum(nets.values(), [])) == [(1, 1), (1, 2), (2, 1), (2, 2)]

    # Bit 3 about the centre, and the script's centroids as drawn
    pitch = xs[1] - xs[0]
    centre = db.Point((xs[0] + xs[-1]) // 2, (ys[0] + ys[-1]) // 2)
    centroids = script().bit_centroids()
    for bit, net in {0: "D01", 1: "D01", 2: "D2", 3: "D3"}.items():
        x = sum(xs[column] for column, _ in nets[net]) / len(nets[net]) - centre.x
        y = sum(ys[row] for _, row in nets[net]) / len(nets[net]) - centre.y
        assert (round(x / 1000, 3), round(y / 1000, 3)) == centroids[bit]
    assert centroids[3] == (0, 0)
    assert pitch == script().PITCH


def test_split_cascodes_alike(tmp_path):
    layout, top = drawn(tmp_path)
    centres = sorted(instances(layout, top, 6400), key=lambda c: c.y)
    assert len(centres) == 10
    assert len({c.x for c in centres}) == 1
    assert len({b.y - a.y for a, b in zip(centres, centres[1:])}) == 1
