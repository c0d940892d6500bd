import subprocess

import numpy as np
import pytest

from tarseq import afps, gates, model_blocks
from tarseq.benchrun import BenchError

ROOT = model_blocks.ROOT
SPECTRUM = ROOT / "build" / "model" / "model_spectrum.vvp"
LEVELS = ROOT / "build" / "model" / "model_levels.vvp"

# Timing of the spectrum testbench
WARM_UP = 64
STEP = 0.625             # ns between model evaluations and samples
RETIMED = 15.0           # ns from the record's start to the CLK rise that retimes its first code
RESTED = 1e-9            # fraction of a cell's current that the model drops when it rests

CODES = [0, 1023, 0, 512, 511, 15, 16, 1023, 1023, 300, 301, 700, 0, 0, 17, 1000]


def parameters():
    cells = np.concatenate([16e-6 * (1 + 2e-3 * np.cos(np.arange(63))), [1e-6, 2e-6, 4e-6, 8e-6]])
    found = model_blocks.Parameters(avdd=3.3, hold_v=3.1, load_p_ohm=400, load_n_ohm=402, base_p=2e-9,
                                    base_n=float(np.sum(cells)) + 1e-9, cells=cells, g_on=2e-3, g_off=1e-9)
    cell = np.arange(67)
    found.dynamics = model_blocks.Dynamics(on_delay=0.80 + 0.004 * cell, off_delay=0.95 - 0.003 * cell,
                                           on_tau=0.40 + 0.002 * cell, off_tau=0.55 - 0.001 * cell)
    return found


def as_written(found):
    """The parameters as the model reads them back from the file, to its ten digits."""
    value = {name: float(text) for name, text in (line.split() for line in found.text().splitlines())}
    names = [f"unit{cell}" for cell in range(63)] + [f"lsb{bit}" for bit in range(4)]
    read = model_blocks.Parameters(avdd=value["avdd_v"], hold_v=value["hold_v"], load_p_ohm=value["load_p_ohm"],
                                   load_n_ohm=value["load_n_ohm"], base_p=value["base_p_a"],
                                   base_n=value["base_n_a"], cells=np.array([value[f"{n}_a"] for n in names]),
                                   g_on=value["g_on_s_per_a"], g_off=value["g_off_s"])
    read.dynamics = model_blocks.Dynamics(**{figure: np.array([value[f"{n}_{figure}_ns"] for n in names])
                                             for figure in ("on_delay", "off_delay", "on_tau", "off_tau")})
    return read


def ranks():
    return list(np.random.default_rng(7).permutation(63) + 1)


def fraction(moves, at):
    """On-fraction of one cell at a time, from its moves (start, state, tau) in order."""
    value, since, state, tau = 0.0, 0.0, 0.0, 1.0
    for begins, new_state, new_tau in moves:
        if begins > at:
            break
        value = state + (value - state) * np.exp(-(begins - since) / tau)
        since, state, tau = begins, new_state, new_tau
    return state + (value - state) * np.exp(-(at - since) / tau)


def reference(found, codes, per_period=16):
    """IOUTP - IOUTN at every sample of the record, from the model's equations."""
    played = [codes[n % len(codes)] for n in range(WARM_UP + len(codes) + 1)]
    states = gates.cell_states(played, ranks())
    rises = RETIMED + 10.0 * (np.arange(len(played)) - WARM_UP)
    found = as_written(found)
    dynamics = found.dynamics
    moves = []
    for cell in range(67):
        cell_moves, state = [], False
        for rise, new_state in zip(rises, states[:, cell]):
            if new_state != state:
                delay = dynamics.on_delay[cell] if new_state else dynamics.off_delay[cell]
                tau = dynamics.on_tau[cell] if new_state else dynamics.off_tau[cell]
                cell_moves.append((rise + delay, float(new_state), tau))
                state = new_state
        moves.append(cell_moves)

    samples = []
    for at in STEP * (16 // per_period) * np.arange(len(codes) * per_period):
        on = np.array([fraction(moves[cell], at) for cell in range(67)])
        on_current, off_current = float(np.sum(on * found.cells)), float(np.sum((1 - on) * found.cells))
        count = float(np.sum(on))

        def side(base, into, conductance, load):
            volts = (found.avdd / load - base - into + conductance * found.hold_v) / (1 / load + conductance)
            return (found.avdd - volts) / load

        outp = side(found.base_p, on_current, found.g_on * on_current + found.g_off * (67 - count), found.load_p_ohm)
        outn = side(found.base_n, -on_current, found.g_on * off_current + found.g_off * count, found.load_n_ohm)
        samples.append(outp - outn)
    return np.array(samples)


def play(folder, found, codes, extra=()):
    assert SPECTRUM.exists(), f"{SPECTRUM} is missing (make model)"
    (folder / "codes.txt").write_text("".join(f"{code:03x}\n" for code in codes))
    model_blocks.run_model(folder, SPECTRUM, found, afps.serial_bits(ranks()), "model.log",
                           plusargs=("+codes=codes.txt", f"+record={len(codes)}", *extra), minutes=2)
    return np.loadtxt(folder / "samples.txt")


@pytest.mark.parametrize("per_period", [16, 8])
def test_model_follows_its_settling_equations(tmp_path, per_period):
    found = parameters()
    samples = play(tmp_path, found, CODES, extra=(f"+per_period={per_period}",))
    expected = reference(found, CODES, per_period)
    assert samples.shape == expected.shape
    np.testing.assert_allclose(samples, expected, rtol=0, atol=RESTED * float(np.sum(found.cells)))

    # Every step of the record is seen in motion, not only settled
    assert np.max(np.abs(np.diff(samples))) < 0.9 * (np.max(samples) - np.min(samples))


def test_model_stops_on_a_delay_of_a_whole_period(tmp_path):
    found = parameters()
    found.dynamics.off_delay[12] = 10.0
    with pytest.raises(BenchError):
        play(tmp_path, found, CODES)
    assert "not shorter than the CLK period" in (tmp_path / "model.log").read_text()


@pytest.mark.parametrize("dropped, added, message", [
    ("lsb3_off_tau_ns", "", "lacks off tau"),
    ("unit7_on_tau_ns", "unit7_on_tau_ns 0.0", "not positive"),
    ("unit8_off_delay_ns", "unit8_off_delay_ns -0.1", "negative delay"),
    ("", "unit63_on_delay_ns 0.5", "unknown parameter"),
    ("", "unit07_on_delay_ns 0.5", "unknown parameter"),
    ("", "delay_ns 0.9", "unknown parameter"),
    ("unit3_on_delay_ns", "unit3_on_delay_ns", "unparsed line"),
])
def test_model_refuses_a_parameter_file_it_cannot_take(tmp_path, dropped, added, message):
    assert SPECTRUM.exists(), f"{SPECTRUM} is missing (make model)"
    lines = [line for line in parameters().text().splitlines() if line.split()[0] != dropped] + [added]
    (tmp_path / "parameters.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "codes.txt").write_text("".join(f"{code:03x}\n" for code in CODES))
    (tmp_path / "serial_bits.txt").write_text("".join(f"{bit}\n" for bit in afps.serial_bits(ranks())))
    result = subprocess.run(["vvp", "-n", str(SPECTRUM), "+model_parameters=parameters.txt",
                             "+serial_bits=serial_bits.txt", "+codes=codes.txt", f"+record={len(CODES)}"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "FATAL" in result.stdout and message in result.stdout


def test_static_levels_take_a_file_with_or_without_dynamic_figures(tmp_path):
    assert LEVELS.exists(), f"{LEVELS} is missing (make model)"
    found = parameters()
    with_dynamics = model_blocks.read_levels(model_blocks.run_model(
        tmp_path, LEVELS, found, afps.serial_bits(ranks()), "with.log", minutes=2))
    found.dynamics = None
    without = model_blocks.read_levels(model_blocks.run_model(
        tmp_path, LEVELS, found, afps.serial_bits(ranks()), "without.log", minutes=2))
    assert np.array_equal(with_dynamics[0], np.arange(1024))
    assert np.array_equal(with_dynamics[1], without[1])


@pytest.mark.parametrize("text, record, message", [
    ("".join(f"{code:03x}\n" for code in CODES), len(CODES) + 1, f"holds {len(CODES)} codes, not {len(CODES) + 1}"),
    ("".join(f"{code:03x}\n" for code in CODES), len(CODES) - 1, f"holds more than {len(CODES) - 1} codes"),
    ("1ff\nqq\n", 2, "unparsed line"),
    ("1ff\n400\n", 2, "unparsed line"),
])
def test_record_must_hold_the_codes_it_names(tmp_path, text, record, message):
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(BenchError):
        model_blocks.run_model(tmp_path, SPECTRUM, parameters(), afps.serial_bits(ranks()), "model.log",
                               plusargs=("+codes=codes.txt", f"+record={record}"), minutes=2)
    assert message in (tmp_path / "model.log").read_text()
