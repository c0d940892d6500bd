import numpy as np
import pytest

from tarseq import budget

ONLY_BETA = {"avt": 0.0, "abeta": 0.01, "sigma_w": 0.0, "sigma_l": 0.0}


def test_lsb_array_sigma_adds_its_sources():
    # A quarter of 1 um2 with 1 % of beta: bits 0 and 1 weigh 3 LSB on one quarter,
    # bit 2 4 LSB on one, bit 3 8 LSB on two
    expected = np.sqrt(3 ** 2 + 4 ** 2 + 8 ** 2 / 2) * 0.01
    assert budget.lsb_array_sigma_lsb(5.0, 1.0, 1.0, ONLY_BETA) == pytest.approx(expected)


def test_worst_dnl_scales_with_sigma_and_grows_with_the_lsb_array():
    single = budget.worst_dnl_lsb(0.1, 0.05)
    assert budget.worst_dnl_lsb(0.2, 0.1) == pytest.approx(2 * single)
    assert budget.worst_dnl_lsb(0.1, 0.0) < single < budget.worst_dnl_lsb(0.1, 0.1)
    # With no common error it is the worst of 630 units
    assert budget.worst_dnl_lsb(0.1, 0.0) == pytest.approx(0.1 * budget.worst_unit_factor(), rel=0.03)


def test_area_factor_of_a_pelgrom_figure():
    # sigma falls as 1 / sqrt(area): half the sigma takes four times the area
    assert budget.area_factor(0.5, lambda root: 1.0 / root) == pytest.approx(4.0, rel=1e-6)
    assert budget.area_factor(2.0, lambda root: 1.0 / root) == pytest.approx(0.25, rel=1e-6)


def test_lsb_array_gradient_error_scales_with_the_gradient():
    distance, one = budget.lsb_gradient_lsb(1.0)
    _, two = budget.lsb_gradient_lsb(2.0)
    assert 50 < distance < 200
    assert two == pytest.approx(2 * one)
    assert one == pytest.approx(15 * 0.01 * distance / 1000)
