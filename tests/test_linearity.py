import numpy as np
import pytest

from tarseq import measure
from tarseq.linearity import dnl_parts

UNITS = 63


def programmed_dnl(units, order):
    """DNL of a transfer whose MSB units switch in the given order, with exact LSB cells."""
    msb = np.concatenate([[0.0], np.cumsum([units[unit] for unit in order])])
    return measure.inl_dnl(measure.segmented_transfer(msb, np.arange(16.0)))[1]


def test_one_high_unit_at_its_carry():
    units = np.full(UNITS, 16.0)
    units[5] = 16.4
    order = list(range(UNITS))
    dnl = programmed_dnl(units, order)
    parts = dnl_parts(dnl, units, units, order)
    assert parts["dnl_worst_code"] == 96 and parts["dnl_worst_unit"] == 5
    # 0.4 uA over a mean unit of 16.0063 uA, in sixteenths of it
    assert parts["dnl_unit_corner_lsb"] == pytest.approx(16 * (16.4 / units.mean() - 1), abs=1e-9)
    assert parts["dnl_unit_corner_lsb"] == pytest.approx(0.3935, abs=1e-4)
    assert parts["dnl_unit_drift_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert parts["dnl_unit_corner_lsb"] + parts["dnl_carry_rest_lsb"] == pytest.approx(dnl[95])


def test_drift_from_the_trim():
    corner = np.full(UNITS, 16.0)
    corner[5] = 16.4
    trim = np.full(UNITS, 16.0)
    trim[5] = 16.2
    order = list(range(UNITS))
    parts = dnl_parts(programmed_dnl(corner, order), trim, corner, order)
    assert parts["dnl_unit_trim_lsb"] == pytest.approx(16 * (16.2 / trim.mean() - 1), abs=1e-9)
    assert parts["dnl_unit_drift_lsb"] == pytest.approx(parts["dnl_unit_corner_lsb"] - parts["dnl_unit_trim_lsb"])
    assert 0.18 < parts["dnl_unit_drift_lsb"] < 0.2


@pytest.mark.parametrize("order", [list(range(UNITS)), list(reversed(range(UNITS)))])
def test_worst_unit_in_either_order(order):
    units = np.full(UNITS, 16.0)
    units[10], units[40] = 16.3, 15.5
    parts = dnl_parts(programmed_dnl(units, order), units, units, order)
    assert parts["dnl_worst_unit"] == 40
    assert parts["dnl_unit_corner_lsb"] < -0.4
    assert parts["dnl_worst_code"] == 16 * (order.index(40) + 1)


def test_worst_step_inside_a_segment():
    dnl = np.zeros(1023)
    dnl[20] = 0.3
    units = np.full(UNITS, 16.0)
    assert dnl_parts(dnl, units, units, list(range(UNITS))) == {"dnl_worst_code": 21}


def test_garbled_input_fails():
    units = np.full(UNITS, 16.0)
    dnl = np.zeros(1023)
    with pytest.raises(measure.MeasureError):
        dnl_parts(np.full(1023, np.nan), units, units, list(range(UNITS)))
    with pytest.raises(measure.MeasureError):
        dnl_parts(dnl, units, units, list(range(UNITS - 1)))
    with pytest.raises(ValueError):
        dnl_parts(dnl, units, ["x"] * UNITS, list(range(UNITS)))


# Sweep states and their gate sources

from tarseq import linearity  # noqa: E402
from tarseq.benchrun import BenchError  # noqa: E402


def state_line(code, units, bits, table_ok="1"):
    unit_text = "".join("1" if unit in units else "0" for unit in reversed(range(UNITS)))
    bit_text = "".join("1" if bit in bits else "0" for bit in reversed(range(4)))
    return f"state {code} {unit_text} {bit_text} {table_ok}"


def test_states_are_read_unit_zero_last():
    text = "\n".join(["read_back 400 bits", state_line(32, {0, 62}, set()), state_line(5, set(), {0, 2}), "codes 2"])
    states = linearity.parse_states(text, [32, 5])
    assert states.shape == (2, UNITS + 4)
    assert list(np.flatnonzero(states[0])) == [0, 62]
    assert list(np.flatnonzero(states[1])) == [UNITS, UNITS + 2]


@pytest.mark.parametrize("lines, codes", [
    ([state_line(32, {0}, set())], [32, 48]),
    ([state_line(48, {0}, set()), state_line(32, {0}, set())], [32, 48]),
    ([state_line(32, {0}, set(), table_ok="0")], [32]),
    (["state 32 0101 0000 1"], [32]),
])
def test_missing_or_garbled_states_fail(lines, codes):
    with pytest.raises(BenchError):
        linearity.parse_states("\n".join(lines), codes)


def test_natural_states_follow_the_code():
    assert linearity.natural_states(0) == [False] * (UNITS + 4)
    states = linearity.natural_states(16 * 3 + 9)
    assert states[:UNITS] == [unit < 3 for unit in range(UNITS)]
    assert states[UNITS:] == [True, False, False, True]


def test_point_sources_cover_each_run_of_points():
    states = np.zeros((6, UNITS + 4), dtype=bool)
    states[1:3, 0] = True
    states[5, 0] = True
    held = np.array([True, False] * 3)
    lines = linearity.point_sources(states, held).replace("\n+ ", " ").splitlines()
    swp0 = next(line for line in lines if line.startswith("bgswp0 "))
    assert "(v(index) > 0.5 && v(index) < 2.5)" in swp0 and "(v(index) > 4.5 && v(index) < 5.5)" in swp0
    swp1 = next(line for line in lines if line.startswith("bgswp1 "))
    assert swp1 == "bgswp1 swp1 0 v = (0) ? v(avdd) : 0"
    assert "bgswnl3 swnl3 0 v = v(avdd) - v(swpl3)" in lines
    hold = next(line for line in lines if line.startswith("bhoutp "))
    assert "(v(index) > -0.5 && v(index) < 0.5)" in hold and "(v(index) > 3.5 && v(index) < 4.5)" in hold


def test_each_state_is_held_then_freed():
    states = np.eye(3, UNITS + 4, dtype=bool)
    points, held = linearity.held_then_free(states)
    assert points.shape == (6, UNITS + 4)
    assert list(held) == [True, False] * 3
    assert np.array_equal(points[~held], states) and np.array_equal(points[held], states)


def test_sweep_codes_switch_few_cells_a_point():
    natural = [linearity.natural_states(code) for code in linearity.NATURAL]
    steps = [sum(a != b for a, b in zip(before, after)) for before, after in zip(natural, natural[1:])]
    assert steps == [1] * UNITS
    assert linearity.PROGRAMMED[0] == 1008 and linearity.PROGRAMMED[UNITS] == 0
    assert sorted(linearity.PROGRAMMED) == sorted([16 * step for step in range(64)] + list(range(1, 16)))
