import re

import numpy as np
import pytest

from tarseq import function_bench, gate_run, gates
from tarseq.benchrun import BenchError

STEP = 0.02    # ns, sample step of the made-up gate run


def edge(times, swp, swn):
    return gates.Edge(times=np.array(times, dtype=float), swp=np.array(swp, dtype=float),
                      swn=np.array(swn, dtype=float))


def test_crossing_on_a_sample_point_is_found():
    rising = edge([0.0, 1.0, 2.0], [0.0, 1.5, 3.0], [3.0, 1.5, 0.0])
    assert rising.crossing() == pytest.approx((1.0, 1.5))
    falling = edge([0.0, 1.0, 2.0], [3.0, 1.5, 0.0], [0.0, 1.5, 3.0])
    assert falling.crossing() == pytest.approx((1.0, 1.5))
    with pytest.raises(gates.GateError):
        edge([0.0, 1.0], [3.0, 3.0], [0.0, 0.0]).crossing()


def pwl_points(text, node):
    line = re.search(rf"^bg{node} {node} 0 v = pwl\(time,(.*?)\)$", text.replace("\n+", ""), re.M | re.S)
    values = [float(word) for word in line.group(1).split(",")]
    return np.array(values[0::2]) * 1e9, np.array(values[1::2])


def test_sources_hold_the_last_level():
    on = edge([-0.5, 0.8, 1.0, 6.0], [0.0, 0.0, 3.3, 3.29], [3.3, 3.3, 0.0, 0.01])
    off = edge([-0.5, 0.8, 1.0, 6.0], [3.3, 3.3, 0.0, 0.01], [0.0, 0.0, 3.3, 3.29])
    drive = gates.uniform(on, off)
    states = np.zeros((2, gates.CELLS), dtype=bool)
    states[1, 0] = True
    times, values = pwl_points(drive.sources(states, [5.0]), "swp0")

    # The level after the edge is held, not carried on along the last segment
    assert times[-2] == pytest.approx(11.0)
    assert times[-1] > 1e5 and values[-1] == values[-2] == pytest.approx(3.29)
    assert np.all(np.diff(times) > 0)
    assert "bgswp1 swp1 0 v = " in drive.sources(states, [5.0])


def gate_record(setup=gate_run.DYNAMICS, stuck=None):
    """A gate run's vectors: every cell on 1 ns after the setup's on rise and off after its off rise."""
    stop = gate_run.FIRST_EDGE + gates.PERIOD * (len(setup.pattern) - 1) + max(gate_run.TAIL, setup.window[1] + 0.5)
    times = np.arange(0, stop + STEP / 2, STEP)
    since = times - gate_run.FIRST_EDGE
    rises = since < gates.PERIOD * len(setup.pattern)
    clk = np.where((since >= 0) & rises & (since % gates.PERIOD < gates.PERIOD / 2), 1.2, 0.0)
    raw = {"time": times * 1e-9, "v(clk)": clk}
    on_edge, off_edge = (gate_run.FIRST_EDGE + gates.PERIOD * k for k in setup.taken)
    for cell in range(gates.CELLS):
        delay = 1.0 + 1e-3 * cell
        swp = 3.3 * (np.clip((times - on_edge - delay) / 0.2, 0, 1) - np.clip((times - off_edge - delay) / 0.2, 0, 1))
        if cell == stuck:
            swp = np.zeros_like(times)
        positive, negative = gates.port_names(cell)
        raw[f"v(xcore.{positive})"], raw[f"v(xcore.{negative})"] = swp, 3.3 - swp
    return raw


HELD = function_bench.SETTLING_GATES


@pytest.mark.parametrize("setup", [gate_run.DYNAMICS, HELD])
def test_gate_run_keeps_every_cells_own_edges(setup):
    drive = gate_run.drive(gate_record(setup), 1.2, setup)
    on, off = drive.crossings()
    # The CLK edge is found half a sample before its nominal time
    expected = 1.1 + 1e-3 * np.arange(gates.CELLS) + STEP / 2
    assert on == pytest.approx(expected, abs=1e-4)
    assert off == pytest.approx(expected, abs=1e-4)
    assert drive.on[0].times[-1] == pytest.approx(setup.window[1])
    assert drive.levels(0, True) == pytest.approx((3.3, 0.0))
    assert drive.levels(0, False) == pytest.approx((0.0, 3.3))


def test_gate_run_refuses_a_cell_that_stays_off():
    with pytest.raises(BenchError, match="cell 40"):
        gate_run.drive(gate_record(stuck=40), 1.2)


def test_gate_deck_follows_its_setup():
    last = gate_run.FIRST_EDGE + gates.PERIOD * 3
    text = gate_run.deck("header.spice", "cells.spice")
    assert f"tran 10p {last + gate_run.TAIL:g}n 0 50p" in text and ".option reltol=1e-3" in text
    text = gate_run.deck("header.spice", "cells.spice", HELD)
    assert f"tran 10p {last + 10:g}n 0 50p" in text and ".option reltol" in text
    assert ".option" not in gate_run.deck("header.spice", "cells.spice", gate_run.Setup(reltol=None))


@pytest.mark.parametrize("setup, message", [
    (gate_run.Setup(taken=(2, 2)), "switch on and then off"),
    (gate_run.Setup(taken=(3, 2)), "switch on and then off"),
    (gate_run.Setup(taken=(2, 4)), "not inside"),
    (gate_run.Setup(window=(-0.5, gates.PERIOD)), "next CLK rise"),
])
def test_gate_setup_refuses_edges_it_cannot_keep(setup, message):
    with pytest.raises(BenchError, match=message):
        gate_run.deck("header.spice", "cells.spice", setup)
