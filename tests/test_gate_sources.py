import re

import numpy as np
import pytest

from tarseq import gates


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
