"""Model parameter check: the held block runs at the typical corner, and the model's
full scale and output resistance held to the specification's limits.

It runs outside signoff, on the schematics and without mismatch, so it writes its own
header from the kit's corner files and reads the limits from the locked rows.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from tarseq import benchrun, model_blocks, rawfile
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
LIMITS = ROOT / "signoff" / "tarseq.limits.toml"
CELLS = ["tarseq_bias", "tarseq_msb_sources", "tarseq_msb_switches", "tarseq_lsb_array", "tarseq_load"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def locked():
    """The typical corner and the full_scale and output_resistance rows."""
    limits = tomllib.loads(LIMITS.read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    rows = {row["name"]: row for row in limits["spec"]}
    return corner, rows["full_scale"], rows["output_resistance"]


def setup(folder, corner):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise BenchError(f"no kit at {kit}")
    models = kit / "models"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {kit / 'osdi' / name}\n" for name in OSDI))
    (folder / "header.spice").write_text("\n".join([
        "* typical corner, no mismatch",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        ".option method=gear reltol=1e-4 klu",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        *(f".param {name}={value}" for name, value in corner.get("params", {}).items()),
    ]) + "\n")
    (folder / "cells.spice").write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in CELLS))
    return folder / "header.spice", folder / "cells.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarseq-model-check", description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="run folder, emptied of earlier results")
    args = parser.parse_args(argv)
    try:
        corner, full_scale_row, resistance_row = locked()
        args.folder.mkdir(parents=True, exist_ok=True)
        header, netlist = setup(args.folder.resolve(), corner)
        deck = model_blocks.block_deck(header, netlist, corner["vdd"], trim=False)
        found = benchrun.simulate(args.folder.resolve(), "blocks", deck, minutes=10,
                                  plots=model_blocks.HELD_PLOTS)
        parameters = model_blocks.parameters(found, corner["vdd"])
    except (KeyError, StopIteration, ValueError, BenchError, rawfile.RawError, OSError) as error:
        print(f"model check: {error}", file=sys.stderr)
        return 2

    full_scale_ma = parameters.full_scale() * 1e3
    rout_mohm = parameters.output_resistance() / 1e6
    print(f"model_full_scale_ma = {full_scale_ma:.5f}")
    print(f"model_rout_mohm = {rout_mohm:.3f}")
    misses = []
    if not full_scale_row["min"] <= full_scale_ma <= full_scale_row["max"]:
        misses.append(f"model full scale {full_scale_ma:.4f} mA outside "
                      f"{full_scale_row['min']} to {full_scale_row['max']} mA")
    if rout_mohm < resistance_row["min"]:
        misses.append(f"model output resistance {rout_mohm:.3f} Mohm outside its limit of {resistance_row['min']} Mohm")
    for miss in misses:
        print(miss)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
