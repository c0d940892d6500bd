"""Spectrum command bench: a coherent tone near 5 MHz through the model, with its settling.

The model's static parameters and table come from the same block runs as in the model
agreement bench. One driver's gate waveforms drive every cell of the steering core in
the dynamic block run, which gives each cell its delays and time constants.
"""

import argparse
import subprocess
import sys

import numpy as np

from tarseq import afps, benchrun, gates, measure, model_blocks, rawfile
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
SPECTRUM_BUILD = ROOT / "build" / "model" / "model_spectrum.vvp"
CLOCK_MHZ = 100.0
RECORD = 4096           # codes, one a CLK period
CYCLES = 199            # prime, so every code of the record differs in phase
PER_PERIOD = 16         # model samples a CLK period


def tone_codes(record=RECORD, cycles=CYCLES):
    phase = 2 * np.pi * cycles * np.arange(record) / record
    return np.clip(np.round(511.5 + 511.5 * np.sin(phase)), 0, measure.CODES - 1).astype(int)


def record_sfdr(samples):
    """SFDR in the converter's first Nyquist zone and the worst spur's frequency in MHz."""
    if samples.shape != (RECORD * PER_PERIOD,):
        raise BenchError("the model wrote an incomplete record")
    sfdr, spur = measure.sfdr(samples, CYCLES, bins_per_nyquist=RECORD // 2)
    return sfdr, spur * CLOCK_MHZ / RECORD


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarseq-spectrum", description="SFDR of the model's tone record")
    parser.add_argument("--samples", help="a record that the model's spectrum testbench wrote; without it, "
                        "the command bench runs in signoff's run folder")
    args = parser.parse_args(argv)
    if args.samples:
        try:
            sfdr, spur_mhz = record_sfdr(np.loadtxt(args.samples))
        except (OSError, ValueError, BenchError, measure.MeasureError) as error:
            print(f"spectrum: {error}", file=sys.stderr)
            return 2
        print(f"sfdr_dbc = {sfdr:.2f}")
        print(f"spur_mhz = {spur_mhz:.4f}")
        return 0

    try:
        folder, header, netlist = benchrun.context()
        vdd, dvdd = model_blocks.environment()

        parameters, sequence, _ = model_blocks.block_runs(folder, header, netlist, vdd)
        drive = model_blocks.driver_run(folder, header, netlist, dvdd)
        parameters.dynamics = model_blocks.dynamic_parameters(folder, header, netlist, vdd, drive, parameters)

        (folder / "tone.txt").write_text("".join(f"{code:03x}\n" for code in tone_codes()))
        model_blocks.run_model(folder, SPECTRUM_BUILD, parameters, afps.serial_bits(sequence.ranks),
                               "model.log", plusargs=("+tone=tone.txt",))
        samples = np.loadtxt(folder / "samples.txt")
        sfdr, spur_mhz = record_sfdr(samples)

        # First Nyquist zone, in dB to the tone, for the datasheet
        power = measure.power_spectrum(samples)
        bins = np.arange(1, RECORD // 2 + 1)
        np.savetxt(folder / "spectrum.csv", np.column_stack([bins * CLOCK_MHZ / RECORD,
                   10 * np.log10(power[bins] / power[CYCLES] + 1e-30)]),
                   delimiter=",", header="frequency_mhz,level_dbc", comments="", fmt="%.5f")
    except (KeyError, ValueError, BenchError, afps.AfpsError, gates.GateError, measure.MeasureError,
            rawfile.RawError, OSError, subprocess.TimeoutExpired) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 2

    dynamics = parameters.dynamics
    units = slice(0, model_blocks.UNITS)
    lsb = slice(model_blocks.UNITS, model_blocks.CELLS)
    benchrun.report({
        "sfdr_dbc": f"{sfdr:.2f}",
        "spur_mhz": f"{spur_mhz:.4f}",
        "tone_mhz": f"{CYCLES * CLOCK_MHZ / RECORD:.4f}",
        "model_on_delay_ns": f"{np.mean(dynamics.on_delay[units]):.4f}",
        "model_off_delay_ns": f"{np.mean(dynamics.off_delay[units]):.4f}",
        "model_on_tau_ns": f"{np.mean(dynamics.on_tau[units]):.4f}",
        "model_off_tau_ns": f"{np.mean(dynamics.off_tau[units]):.4f}",
        "model_lsb_on_delay_ns": f"{np.mean(dynamics.on_delay[lsb]):.4f}",
        "model_lsb_off_delay_ns": f"{np.mean(dynamics.off_delay[lsb]):.4f}",
        "model_lsb_on_tau_ns": f"{np.mean(dynamics.on_tau[lsb]):.4f}",
        "model_lsb_off_tau_ns": f"{np.mean(dynamics.off_tau[lsb]):.4f}",
        "model_delay_spread_ns": f"{max(np.ptp(dynamics.on_delay), np.ptp(dynamics.off_delay)):.4f}",
        "model_tau_spread_ns": f"{max(np.ptp(dynamics.on_tau), np.ptp(dynamics.off_tau)):.4f}",
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
