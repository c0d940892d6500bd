"""Model agreement command bench: the model's static INL against the transistors', code by code.

The model's parameters come from the held block runs, the table from the unit currents
at the 27 C trim on the same sample, and the transistors' levels from a deck of their
own at the corner, at the MSB codes and inside every segment. Both decks measure the
sentinel.
"""

import subprocess
import sys

import numpy as np

from tarseq import afps, benchrun, measure, model_blocks, rawfile
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
LEVELS_BUILD = ROOT / "build" / "model" / "model_levels.vvp"
ERRORS = (KeyError, ValueError, BenchError, afps.AfpsError, measure.MeasureError, rawfile.RawError, OSError,
          subprocess.TimeoutExpired)


def model_levels(folder, parameters, ranks):
    log = model_blocks.run_model(folder, LEVELS_BUILD, parameters, afps.serial_bits(ranks), "model.log")
    codes, levels = model_blocks.read_levels(log)
    if not np.array_equal(codes, np.arange(measure.CODES)):
        raise BenchError("the model did not print every code once")
    return levels[:, 0] - levels[:, 1]


def agreement(folder, header, netlist, vdd, codes=None):
    """Block runs, the transistors' programmed levels and the model's, on one die.

    The transistors' levels are taken at the given codes, by default the MSB codes and
    the codes inside every segment. Returns the figures that the bench prints, as numbers."""
    parameters, sequence, sentinel_blocks = model_blocks.block_runs(folder, header, netlist, vdd)
    (folder / "ranks.txt").write_text("".join(f"{rank}\n" for rank in sequence.ranks))

    order = model_blocks.transfer_order(model_blocks.inside_codes() if codes is None else codes)
    deck = model_blocks.transfer_deck(header, netlist, sequence.ranks, order)
    transistors = benchrun.simulate(folder, "transfer", deck, minutes=20, plots=model_blocks.TRANSFER_PLOTS)
    sentinel_transfer = model_blocks.sentinel(transistors)
    model_blocks.check_sentinels(sentinel_blocks, sentinel_transfer)
    codes, levels = model_blocks.transfer_levels(transistors, order)
    transistor_inl = measure.inl_at(codes, levels)

    model = model_levels(folder, parameters, sequence.ranks)
    model_inl, _ = measure.inl_dnl(model)
    difference, worst = measure.inl_difference(model_inl[codes], transistor_inl)
    np.savetxt(folder / "inl.csv", np.column_stack([codes, transistor_inl, model_inl[codes]]),
               delimiter=",", header="code,transistor_inl_lsb,model_inl_lsb", comments="", fmt=["%d", "%.6f", "%.6f"])
    spread = max(abs(b / a - 1) for a, b in zip(sentinel_blocks, sentinel_transfer))
    return {
        "inl_difference_lsb": difference,
        "inl_difference_code": int(codes[worst]),
        "model_inl_lsb": float(np.max(np.abs(model_inl))),
        "transistor_inl_lsb": float(np.max(np.abs(transistor_inl))),
        "model_full_scale_ma": parameters.full_scale() * 1e3,
        "model_rout_mohm": parameters.output_resistance() / 1e6,
        "sentinel_unit0_ua": sentinel_blocks[0] * 1e6,
        "sentinel_lsb3_ua": sentinel_blocks[1] * 1e6,
        "sentinel_spread": spread,
        "codes_compared": codes.size,
    }


def printed(found):
    """The figures as the bench prints them."""
    digits = {"inl_difference_lsb": ".6f", "model_inl_lsb": ".4f", "transistor_inl_lsb": ".4f",
              "model_full_scale_ma": ".5f", "model_rout_mohm": ".2f", "sentinel_unit0_ua": ".6f",
              "sentinel_lsb3_ua": ".6f", "sentinel_spread": ".2e"}
    return {name: format(value, digits.get(name, "")) for name, value in found.items()}


def main():
    try:
        folder, header, netlist = benchrun.context()
        vdd, _ = model_blocks.environment()
        found = agreement(folder, header, netlist, vdd)
    except ERRORS as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 2

    benchrun.report(printed(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
