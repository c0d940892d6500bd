"""Dynamics command bench: the converter's steps and a tone on transistors, with the model beside them.

A short whole-circuit run gives every cell's switch-gate waveforms. The steering core
and loads then replay them for the carry steps, a mid-scale step and a coherent tone,
and the model plays the same tone from this bench's own block runs.
"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tarseq import afps, benchrun, gate_run, gates, measure, model_blocks, rawfile
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
UNITS = gates.UNITS
CELLS = gates.CELLS
PERIOD = gates.PERIOD
FIRST_EDGE = 5.0          # ns, first CLK rise

# Steps: (from, to) pairs, each code held REST periods
STEPS = (("full scale", 0, 1023), ("carry 511", 511, 512), ("carry 15", 15, 16), ("mid-scale", 256, 768))
REST = 2
GLITCH_WINDOW = 8.0       # ns after the edge over which the glitch is integrated

# Tone
SAMPLES_PER_PERIOD = 16
PILOT_CODES = 16
LATENCY_PERIODS = 3       # the model's first code reaches the cells 16 ns into its record
TONE = (224, 11)          # codes and cycles of the record, 4.911 MHz
ITERATION_BUDGET = 66000  # Newton iterations of the tone run, about 11 CPU-minutes here
SAMPLE = 1                # mismatch seed of the bench's die
MODEL_WARM_UP = 64        # codes the model testbench plays before its record
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
SAME_DIE_LSB = 0.02       # rested levels against the block runs' static levels; another die is off by about 0.1
SPECTRUM_BUILD = ROOT / "build" / "model" / "model_spectrum.vvp"


# Header of the sample

def sample_header(header, folder, seed=SAMPLE):
    """The corner's header with the kit's mismatch sections and a fixed seed.

    A row runs on mismatch samples only from two samples up, and one tone already takes
    the bench's time, so the bench draws its one sample itself."""
    text = Path(header).read_text()
    if "_mismatch" in text:
        raise BenchError("the corner's header already draws mismatch")
    for library in MISMATCH_LIBRARIES:
        pattern = rf"^(\.lib\s+\S*{re.escape(library)}\s+)(\w+)\s*$"
        text, count = re.subn(pattern, r"\1\2_mismatch", text, flags=re.M)
        if count != 1:
            raise BenchError(f"the corner's header has no single section of {library}")
    text = re.sub(r"^(\.option\b.*?)\s*\bseed=\d+", r"\1", text, flags=re.M)
    text, count = re.subn(r"^\.option\b", f".option seed={seed}", text, count=1, flags=re.M)
    if count != 1:
        raise BenchError("the corner's header has no .option line")
    path = folder / "sample_header.spice"
    path.write_text(text)
    return path


# Gate figures

def gate_figures(drive):
    """Switching instants, slopes and crossing levels over the cells."""
    rows = []
    for cell in range(CELLS):
        for direction, edge in (("on", drive.on[cell]), ("off", drive.off[cell])):
            time, level = edge.crossing()
            rise, fall = edge.slopes()
            rows.append((cell, direction, time, level, rise, fall))
    return rows


# Steering core runs

def iterations(folder, name):
    """Newton iterations of a transient, from ngspice's rusage."""
    text = (folder / f"{name}.log").read_text(errors="replace")
    found = re.findall(r"^Transient iterations = (\d+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: no transient iteration count in its log")
    return int(found[0])


def run_codes(folder, name, header, netlist, drive, ranks, codes, marks=(), tail=PERIOD, saves=()):
    """The core playing a code a period from the first edge; the state before it is codes[-1]."""
    codes = np.asarray(codes)
    states = gates.cell_states(np.concatenate([codes[-1:], codes]), ranks)
    edges = [FIRST_EDGE + PERIOD * k for k in range(codes.size)]
    stop = edges[-1] + tail
    deck = model_blocks.replay_deck(f"steering core, {name}", header, netlist, drive, states, edges, stop, "sweep",
                                    marks, saves)
    raw = benchrun.simulate(folder, name, deck, minutes=40)
    return raw, np.array(edges)


# Steps

def rested(times, level, edges, index):
    """Mean level over the last period before edge index."""
    return rawfile.mean_over(times, level, edges[index] - PERIOD, edges[index] - 0.5)


@dataclass
class Step:
    name: str
    start: int
    end: int
    settle_ns: float
    glitch_vns: float
    glitch_peak_lsb: float


def step_codes():
    codes, moves = [], []
    for name, low, high in STEPS:
        for start, end in ((low, high), (high, low)):
            if not codes or codes[-1] != start:
                codes += [start] * REST
            moves.append((name, start, end, len(codes)))
            codes += [end] * REST
    return codes + codes[-1:], moves


def step_figures(raw, edges, moves):
    """Settling and glitch of every step.

    The glitch is the net area, over GLITCH_WINDOW after the edge, of the gap between a
    step and the full-scale step of the same direction scaled to its size, so a step
    that only repeats the full-scale response shows none."""
    times = raw["time"] * 1e9
    level = raw["v(outn)"] - raw["v(outp)"]
    grid = np.linspace(0, GLITCH_WINDOW, 4001)

    def rest(index):
        return rested(times, level, edges, index)

    def shape(index):
        before, after = rest(index), rest(index + REST)
        return before, after, np.interp(edges[index] + grid, times, level)

    rising = next(index for name, start, end, index in moves if (start, end) == (0, 1023))
    falling = next(index for name, start, end, index in moves if (start, end) == (1023, 0))
    lsb = (rest(rising + REST) - rest(rising)) / 1023
    if not lsb > 0:
        raise BenchError("the full-scale step has no span")
    responses = {}
    for direction, index in ((True, rising), (False, falling)):
        before, after, wave = shape(index)
        responses[direction] = (wave - before) / (after - before)
    before, after, _ = shape(rising)
    delay = model_blocks.crossing(times, level, (before + after) / 2, edges[rising]) - edges[rising]

    figures = []
    for name, start, end, index in moves:
        before, after, wave = shape(index)
        settle = measure.settling_time(times, level, edges[index], after, lsb, stop=edges[index + REST] - 0.5)
        gap = wave - before - (after - before) * responses[end > start]
        impulse = float(np.trapezoid(gap, grid))
        figures.append(Step(name, start, end, settle, impulse, float(np.max(np.abs(gap))) / lsb))
    return figures, lsb, delay


# Tone

def check_budget(iterations_per_code, record=TONE[0]):
    """Stop when the record, at the pilot's rate, would pass the iteration budget.

    The record stays fixed, because a record that follows the simulator's iteration
    count moves the residual figures with it."""
    estimate = record * iterations_per_code
    if estimate > ITERATION_BUDGET:
        raise BenchError(f"the pilot's {iterations_per_code:.1f} iterations a code put the {record}-code tone at "
                         f"{estimate:.0f} iterations, over the budget of {ITERATION_BUDGET}")
    return estimate


def tone_codes(record, cycles):
    phase = 2 * np.pi * cycles * np.arange(record) / record
    return np.clip(np.round(511.5 + 511.5 * np.sin(phase)), 0, measure.CODES - 1).astype(int)


def sample_marks(record, first=FIRST_EDGE):
    step = PERIOD / SAMPLES_PER_PERIOD
    return first + step * (np.arange(record * SAMPLES_PER_PERIOD) + 0.5)


def ideal_waveform(codes, record, latency):
    """Code of the ideal converter at each sample instant, after the latency."""
    step = PERIOD / SAMPLES_PER_PERIOD
    at = step * (np.arange(record * SAMPLES_PER_PERIOD) + 0.5)
    index = np.floor((at - latency) / PERIOD).astype(int)
    return codes[index % record].astype(float)


def residual(samples, codes, record):
    """The output less the ideal 10-bit levels of the same codes.

    Offset and gain of the ideal levels are fitted, and the latency is the offset, up to
    LATENCY_PERIODS periods, that leaves the least residual power."""
    best = None
    for latency in np.arange(0, LATENCY_PERIODS * PERIOD, PERIOD / SAMPLES_PER_PERIOD / 4):
        ideal = ideal_waveform(codes, record, latency)
        basis = np.column_stack([np.ones_like(ideal), ideal])
        fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        rest = samples - basis @ fit
        power = float(np.sum(rest ** 2))
        if best is None or power < best[0]:
            best = (power, latency, rest, basis @ fit)
    _, latency, rest, ideal = best
    if not 0 < latency < LATENCY_PERIODS * PERIOD - PERIOD / SAMPLES_PER_PERIOD:
        raise BenchError(f"the record's latency of {latency:.3f} ns sits at the end of its search")
    return rest, ideal, latency


def tone_samples(folder, header, netlist, drive, ranks, record, cycles):
    """The core playing a tone, sampled on exact time points; returns the codes too."""
    codes = tone_codes(record, cycles)
    marks = sample_marks(record)
    raw, _ = run_codes(folder, "tone", header, netlist, drive, ranks, codes, marks=marks)
    return codes, np.interp(marks, raw["time"] * 1e9, raw["v(outn)"] - raw["v(outp)"])


def spur_dbc(samples, reference, cycles, record):
    """Largest spur of samples in the converter's first Nyquist zone, in dB of the
    reference record's tone, the tone's bin and DC left out."""
    power = measure.power_spectrum(samples)
    tone = measure.power_spectrum(reference)[cycles]
    bins = np.arange(1, record // 2 + 1)
    bins = bins[bins != cycles]
    worst = bins[np.argmax(power[bins])]
    return 10 * np.log10(power[worst] / tone), int(worst)


def spectrum_figures(samples, codes, cycles, record):
    rest, ideal, latency = residual(samples, codes, record)
    sfdr = -spur_dbc(samples, samples, cycles, record)[0]
    ideal_sfdr = -spur_dbc(ideal, ideal, cycles, record)[0]
    spur, spur_bin = spur_dbc(rest, samples, cycles, record)
    return {"sfdr": sfdr, "ideal_sfdr": ideal_sfdr, "residual_spur": spur, "residual_bin": spur_bin,
            "latency": latency}


# Model

def model_samples(folder, parameters, ranks, codes, record):
    """The model's record of the codes, sampled as the transistors' record.

    The testbench plays its file in a loop and starts the record MODEL_WARM_UP codes in,
    so the file is rotated to put the first code there."""
    rotated = np.roll(codes, MODEL_WARM_UP)
    (folder / "codes.txt").write_text("".join(f"{code:03x}\n" for code in rotated))
    model_blocks.run_model(folder, SPECTRUM_BUILD, parameters, afps.serial_bits(ranks), "model.log",
                           plusargs=("+codes=codes.txt", f"+record={record}"))
    samples = np.loadtxt(folder / "samples.txt")
    if samples.shape != (record * SAMPLES_PER_PERIOD,):
        raise BenchError("the model wrote an incomplete record")
    return samples


def static_levels(parameters, codes, ranks):
    """Differential output voltage of the model's static levels at each code."""
    return np.array([outn - outp for outp, outn in
                     (parameters.voltages(state) for state in gates.cell_states(codes, ranks))])


def same_die(raw, edges, moves, parameters, ranks, lsb):
    """Largest gap, in LSB, between the rested levels of the step run and the model's
    static levels of the block runs, with offset and gain matched at codes 0 and 1023."""
    times = raw["time"] * 1e9
    level = raw["v(outn)"] - raw["v(outp)"]
    codes, found = [], []
    for _, start, _, index in moves:
        codes.append(start)
        found.append(rested(times, level, edges, index))
    codes, found = np.array(codes), np.array(found)
    model = static_levels(parameters, codes, ranks)
    zero, full = np.flatnonzero(codes == 0)[0], np.flatnonzero(codes == 1023)[0]
    scale = (found[full] - found[zero]) / (model[full] - model[zero])
    gap = found - found[zero] - scale * (model - model[zero])
    return float(np.max(np.abs(gap)) / lsb)


def main():
    try:
        folder, header, netlist = benchrun.context()
        vdd, dvdd = model_blocks.environment()
        header = sample_header(header, folder)

        drive = gate_run.run(folder, header, netlist, dvdd)
        rows = gate_figures(drive)
        with open(folder / "gates.csv", "w") as handle:
            handle.write("cell,direction,crossing_ns,crossing_v,swp_slope_v_per_ns,swn_slope_v_per_ns\n")
            handle.writelines(f"{cell},{direction},{time:.4f},{level:.4f},{rise:.3f},{fall:.3f}\n"
                              for cell, direction, time, level, rise, fall in rows)

        parameters, sequence, _ = model_blocks.block_runs(folder, header, netlist, vdd)
        ranks = sequence.ranks

        codes, moves = step_codes()
        raw, edges = run_codes(folder, "steps", header, netlist, drive, ranks, codes, saves=model_blocks.BOUNCE_SAVES)
        steps, lsb, delay = step_figures(raw, edges, moves)
        full_scale = [(edges[index], edges[index + REST]) for name, _, _, index in moves if name == "full scale"]
        bounce = model_blocks.bounce_uv(raw, raw["time"] * 1e9, full_scale)
        gap = same_die(raw, edges, moves, parameters, ranks, lsb)
        if gap > SAME_DIE_LSB:
            raise BenchError(f"the step run and the block runs differ by {gap:.4f} LSB: not the same die")

        record, cycles = TONE
        run_codes(folder, "pilot", header, netlist, drive, ranks, tone_codes(record, cycles)[:PILOT_CODES])
        per_code = iterations(folder, "pilot") / PILOT_CODES
        print(f"pilot_iterations_per_code = {per_code:.1f}", flush=True)
        check_budget(per_code, record)
        codes, samples = tone_samples(folder, header, netlist, drive, ranks, record, cycles)
        transistors = spectrum_figures(samples, codes, cycles, record)
        np.savetxt(folder / "tone_samples.csv", samples, fmt="%.9e")

        parameters.dynamics = model_blocks.dynamic_parameters(folder, header, netlist, vdd, drive, parameters)
        model = spectrum_figures(model_samples(folder, parameters, ranks, codes, record), codes, cycles, record)
    except (KeyError, ValueError, BenchError, gates.GateError, afps.AfpsError, measure.MeasureError,
            rawfile.RawError, OSError, subprocess.TimeoutExpired) as error:
        print(f"dynamics: {error}", file=sys.stderr)
        return 2

    on = np.array([row[2] for row in rows if row[1] == "on"])
    off = np.array([row[2] for row in rows if row[1] == "off"])
    levels = np.array([row[3] for row in rows])
    figures = {
        "gate_on_crossing_ns": f"{np.mean(on):.4f}",
        "gate_off_crossing_ns": f"{np.mean(off):.4f}",
        "gate_crossing_spread_ns": f"{max(np.ptp(on), np.ptp(off)):.4f}",
        "gate_crossing_v": f"{np.mean(levels):.4f}",
        "gate_crossing_v_spread": f"{np.ptp(levels):.4f}",
        "gate_slope_v_per_ns": f"{np.mean([abs(row[4]) for row in rows]):.3f}",
        "switching_delay_ns": f"{delay:.4f}",
        "lsb_mv": f"{lsb * 1e3:.5f}",
        "same_die_lsb": f"{gap:.5f}",
        "bounce_uv": f"{bounce:.3f}",
    }
    for step in steps:
        if step.name == "full scale":
            figures[f"full_scale_{'up' if step.end > step.start else 'down'}_settle_ns"] = f"{step.settle_ns:.4f}"
            continue
        key = f"{step.name.replace(' ', '_').replace('-', '_')}_{'up' if step.end > step.start else 'down'}"
        figures[f"{key}_settle_ns"] = f"{step.settle_ns:.4f}"
        figures[f"{key}_glitch_pvs"] = f"{step.glitch_vns * 1e3:.4f}"
        figures[f"{key}_glitch_lsb_ns"] = f"{step.glitch_vns / lsb:.4f}"
        figures[f"{key}_glitch_peak_lsb"] = f"{step.glitch_peak_lsb:.4f}"
    figures.update({
        "tone_codes": record,
        "tone_cycles": cycles,
        "tone_mhz": f"{cycles * 100.0 / record:.4f}",
        "sfdr_dbc": f"{transistors['sfdr']:.2f}",
        "ideal_sfdr_dbc": f"{transistors['ideal_sfdr']:.2f}",
        "residual_spur_dbc": f"{transistors['residual_spur']:.2f}",
        "residual_spur_mhz": f"{transistors['residual_bin'] * 100.0 / record:.4f}",
        "model_sfdr_dbc": f"{model['sfdr']:.2f}",
        "model_residual_spur_dbc": f"{model['residual_spur']:.2f}",
        "model_residual_margin_db": f"{model['residual_spur'] - transistors['residual_spur']:.2f}",
    })
    benchrun.report(figures)
    return 0


# Short check of the residual rows

# One cycle in 20 codes (5 MHz) takes about 35 CPU-seconds on the schematics. At sample 1
# it puts the clean residual at -70 dBc, unit 31 drained into OUTP at -44 dBc, and the
# model with its units at the mean 11.6 dB below the transistors.
SHORT_TONE = (20, 1)
SPUR_ROW = "dynamics_residual_spur"
MARGIN_ROW = "dynamics_model_residual"
CHECK_CELLS = ("tarseq_bias", "tarseq_msb_sources", "tarseq_msb_switches", "tarseq_lsb_array", "tarseq_driver",
               "tarseq_clock", "tarseq_load")


def check_setup(folder):
    """Header of the typical corner at sample 1, the schematics and the row limits."""
    from tarseq import model_check

    rows = model_check.rows(model_check.CONFIG)
    corner, _, _ = model_check.locked()
    header = model_check.setup(folder, corner, corner["vdd"], sample=SAMPLE)
    netlist = model_check.schematics(folder, CHECK_CELLS)
    return header, netlist, corner["vdd"], corner["params"]["dvdd"], rows[SPUR_ROW]["max"], rows[MARGIN_ROW]["min"]


def check_main(argv=None):
    """A short tone at the typical corner and sample 1, on the schematics in the natural
    order with one driver's gate waveforms, on transistors and then on the model."""
    parser = argparse.ArgumentParser(prog="tarseq-dynamics-check", description=check_main.__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="run folder")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    record, cycles = SHORT_TONE
    ranks = list(range(1, UNITS + 1))
    misses = 0
    try:
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist, vdd, dvdd, spur_limit, margin_limit = check_setup(folder)
        drive = model_blocks.driver_run(folder, header, netlist, dvdd)

        codes, samples = tone_samples(folder, header, netlist, drive, ranks, record, cycles)
        spur = spectrum_figures(samples, codes, cycles, record)["residual_spur"]
        print(f"residual_spur_dbc = {spur:.2f}", flush=True)
        if spur > spur_limit:
            print(f"residual spur {spur:.2f} dBc above its limit of {spur_limit} dBc", flush=True)
            misses += 1

        found = benchrun.simulate(folder, "blocks", model_blocks.block_deck(header, netlist, vdd, trim=False),
                                  minutes=10, plots=model_blocks.HELD_PLOTS)
        parameters = model_blocks.parameters(found, vdd)
        parameters.dynamics = model_blocks.dynamic_parameters(folder, header, netlist, vdd, drive, parameters)
        model_samples_found = model_samples(folder, parameters, ranks, codes, record)
        margin = spectrum_figures(model_samples_found, codes, cycles, record)["residual_spur"] - spur
    except (KeyError, ValueError, BenchError, gates.GateError, afps.AfpsError, measure.MeasureError,
            rawfile.RawError, OSError, subprocess.TimeoutExpired) as error:
        print(f"dynamics check: {error}", file=sys.stderr)
        return 2
    print(f"model_residual_margin_db = {margin:.2f}")
    if margin < margin_limit:
        print(f"model residual {margin:.2f} dB below the transistors', past its limit of {margin_limit} dB")
        misses += 1
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(check_main(sys.argv[2:]) if sys.argv[1:2] == ["--check"] else main())
