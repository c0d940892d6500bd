"""The drawn bias: replica sites on the MSB array's pitch, and the AVSS pin facing the array."""

import importlib.util
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_replica_sites_and_avss_pin(tmp_path):
    bias = load_script("tarseq_bias")
    path = tmp_path / "tarseq_bias.gds"
    bias.draw(str(path))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    pitch = bias.array.site_pitch()

    quarter_l = round(bias.array.QUARTER_L * 1000)
    quarters = [instance for instance in top.each_inst() if instance.cell.name.startswith("nmosHV")
                and instance.cell.bbox_per_layer(layout.layer(5, 0)).width() == quarter_l]
    xs = sorted({instance.trans.disp.x for instance in quarters})
    ys = sorted({instance.trans.disp.y for instance in quarters})
    assert (len(xs), len(ys), len(quarters)) == (bias.COLUMNS, bias.ROWS, bias.COLUMNS * bias.ROWS)
    assert {b - a for a, b in zip(xs, xs[1:])} == {pitch}
    assert {b - a for a, b in zip(ys, ys[1:])} == {pitch}
    assert all(instance.trans.rot == 0 and not instance.trans.is_mirror() for instance in quarters)

    labels = {shape.text.string: shape.text for shape in top.shapes(layout.layer(126, 25)).each(db.Shapes.STexts)}
    assert list(labels) == ["AVSS"]
    pins = db.Region(top.shapes(layout.layer(126, 2)))
    assert pins.bbox().right == top.bbox().right
