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
