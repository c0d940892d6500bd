"""Own checks of the real-number model at the typical corner, run outside signoff."""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

from tarseq import benchrun, measure, model_agreement, model_blocks
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
LIMITS = ROOT / "signoff" / "tarseq.limits.toml"
CONFIG = ROOT / "signoff" / "tarseq.toml"
AGREEMENT_ROW = "model_agreement_project"
AGREEMENT_FIGURE = "model_agreement.inl_difference_lsb"
SAMPLE = 1
# The MSB codes and full scale are enough to see a unit current that the model does not keep
CHECK_CODES = model_blocks.inside_codes((0,)) + [measure.CODES - 1]
CELLS = ["tarseq_bias", "tarseq_msb_sources", "tarseq_msb_switches", "tarseq_lsb_array", "tarseq_load"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
OPTIONS = "method=gear reltol=1e-4 klu"


def locked():
    """The typical corner and the full_scale and output_resistance rows."""
    limits = tomllib.loads(LIMITS.read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    rows = {row["name"]: row for row in limits["spec"]}
    return corner, rows["full_scale"], rows["output_resistance"]


def rows(path):
    """Every row of a configuration and of the files it includes, by name."""
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    found = {}
    for name in [included] if isinstance(included, str) else included:
        found.update(rows(ROOT / name))
    found.update({row["name"]: row for row in data.get("spec", [])})
    return found


def agreement_limit(path):
    row = rows(path).get(AGREEMENT_ROW)
    if row is None:
        raise BenchError(f"{path.name} has no row {AGREEMENT_ROW}")
    if row.get("figure") != AGREEMENT_FIGURE or "max" not in row:
        raise BenchError(f"row {AGREEMENT_ROW} does not set a max on {AGREEMENT_FIGURE}")
    return float(row["max"])


def row_supplies(row):
    """The supplies of a row's at, one value or a list."""
    supplies = row.get("at", {}).get("vdd")
    if supplies is None:
        raise BenchError(f"row {row['name']} sets no supply")
    return [float(value) for value in (supplies if isinstance(supplies, list) else [supplies])]


def setup(folder, corner, vdd, sample=None, name="header"):
    """Header of the typical corner at a given supply, with the sample's mismatch if one is given."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise BenchError(f"no kit at {kit}")
    models = kit / "models"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {kit / 'osdi' / name}\n" for name in OSDI))
    mismatch = "_mismatch" if sample else ""
    header = folder / f"{name}.spice"
    header.write_text("\n".join([
        f"* typical corner, {f'sample {sample}' if sample else 'no mismatch'}",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt{mismatch}",
        f".lib {models / 'cornerMOShv.lib'} mos_tt{mismatch}",
        f".lib {models / 'cornerRES.lib'} res_typ{mismatch}",
        f".lib {models / 'cornerCAP.lib'} cap_typ{mismatch}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ{mismatch}",
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed={sample} {OPTIONS}" if sample else f".option {OPTIONS}",
        f".temp {corner['temp']}",
        f".param vdd={vdd}",
        *(f".param {name}={value}" for name, value in corner.get("params", {}).items()),
    ]) + "\n")
    return header


def schematics(folder, cells=CELLS):
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'spice' / cell}.spice\n" for cell in cells))
    return netlist


def held_parameters(folder, name, header, netlist, vdd):
    deck = model_blocks.block_deck(header, netlist, vdd, trim=False)
    found = benchrun.simulate(folder, name, deck, minutes=10, plots=model_blocks.HELD_PLOTS)
    return model_blocks.parameters(found, vdd)


def parameter_check(folder):
    """Full scale at the corner's supply, output resistance at the row's."""
    corner, full_scale_row, resistance_row = locked()
    netlist = schematics(folder)
    header = setup(folder, corner, corner["vdd"])
    full_scale_ma = held_parameters(folder, "blocks", header, netlist, corner["vdd"]).full_scale() * 1e3

    # One run at each supply of the output-resistance row, the worst kept
    resistances = {}
    for vdd in row_supplies(resistance_row):
        name = f"blocks_{vdd:g}v".replace(".", "p")
        header = setup(folder, corner, vdd, name=f"header_{vdd:g}v".replace(".", "p"))
        resistances[vdd] = held_parameters(folder, name, header, netlist, vdd).output_resistance() / 1e6
    rout_vdd, rout_mohm = min(resistances.items(), key=lambda item: item[1])

    print(f"model_full_scale_ma = {full_scale_ma:.5f}")
    print(f"model_rout_mohm = {rout_mohm:.3f}")
    print(f"model_rout_avdd_v = {rout_vdd}")
    misses = []
    if not full_scale_row["min"] <= full_scale_ma <= full_scale_row["max"]:
        misses.append(f"model full scale {full_scale_ma:.4f} mA outside "
                      f"{full_scale_row['min']} to {full_scale_row['max']} mA")
    if not rout_mohm >= resistance_row["min"]:
        misses.append(f"model output resistance {rout_mohm:.3f} Mohm at AVDD {rout_vdd} V "
                      f"outside its limit of {resistance_row['min']} Mohm")
    return misses


def agreement_check(folder):
    """The agreement bench at the typical corner and one sample, at the MSB codes, against
    the project's row."""
    corner, _, _ = locked()
    limit = agreement_limit(CONFIG)
    header = setup(folder, corner, corner["vdd"], sample=SAMPLE)
    found = model_agreement.agreement(folder, header, schematics(folder), corner["vdd"], codes=CHECK_CODES)
    for name, value in model_agreement.printed(found).items():
        print(f"{name} = {value}")
    difference = found["inl_difference_lsb"]
    if not math.isfinite(difference):
        raise BenchError("the INL difference is not a number")
    if difference > limit:
        return [f"model agreement {difference:.6f} LSB above its limit of {limit} LSB"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarseq-model-check", description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--agreement", action="store_true",
                        help=f"the agreement bench at sample {SAMPLE}, held to the row {AGREEMENT_ROW}")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        misses = agreement_check(folder) if args.agreement else parameter_check(folder)
    except (StopIteration, *model_agreement.ERRORS) as error:
        print(f"model check: {error}", file=sys.stderr)
        return 2

    for miss in misses:
        print(miss)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
