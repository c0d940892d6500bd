import numpy as np
import pytest

from tarseq import measure

UNIT = 16e-6


def differential(unit_currents, order, lsb_cells=(1e-6, 2e-6, 4e-6, 8e-6)):
    """IOUTP - IOUTN of every code for the given MSB units and switching order."""
    total = sum(unit_currents) + sum(lsb_cells)
    levels = []
    for code in range(1024):
        msb, low = code >> 4, code & 15
        on = sum(unit_currents[unit] for unit in order[:msb])
        on += sum(cell for bit, cell in enumerate(lsb_cells) if low >> bit & 1)
        levels.append(2 * on - total)
    return np.array(levels)


def test_ideal_converter_has_zero_inl_and_dnl():
    inl, dnl = measure.inl_dnl(differential([UNIT] * 63, list(range(63))))
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


def test_one_high_unit_switched_first():
    currents = [UNIT] * 63
    currents[0] += 0.30e-6
    levels = differential(currents, list(range(63)))
    inl, dnl = measure.inl_dnl(levels)
    assert measure.differential_lsb(levels) == pytest.approx(2e-6 * (1 + 0.3 / 1023), rel=1e-9)
    assert inl[16] == pytest.approx(0.2952, abs=5e-4)
    assert dnl[15] == pytest.approx(0.2996, abs=5e-4)
    # Switched last, the same unit puts the carry error at the top
    levels = differential(currents, list(range(1, 63)) + [0])
    inl, dnl = measure.inl_dnl(levels)
    assert inl[16] == pytest.approx(-0.0047, abs=5e-4)
    assert dnl[1007] == pytest.approx(0.2996, abs=5e-4)


def test_sign_of_a_low_unit():
    currents = [UNIT] * 63
    currents[0] -= 0.30e-6
    inl, _ = measure.inl_dnl(differential(currents, list(range(63))))
    assert inl[16] == pytest.approx(-0.2952, abs=5e-4)


def test_segmented_transfer_matches_full_sweep():
    rng = np.random.default_rng(3)
    currents = list(UNIT * (1 + rng.normal(0, 0.01, 63)))
    order = list(rng.permutation(63))
    full = differential(currents, order)
    rebuilt = measure.segmented_transfer(full[::16], full[:16])
    np.testing.assert_allclose(rebuilt, full, rtol=0, atol=1e-15)


def test_full_scale_of_one_output():
    assert measure.full_scale(0.0, 1.023e-3) == pytest.approx(1.024e-3)
    assert measure.full_scale(1e-6, 1.024e-3) == pytest.approx(1.024e-3)


def exponential_step(load_ohm, tau, delay, edge=10e-9, span_lsb=1023, rising=True):
    lsb = 2e-6 * load_ohm
    start, final = (0.0, span_lsb * lsb) if rising else (span_lsb * lsb, 0.0)
    times = np.linspace(0, 80e-9, 80001)
    moving = np.clip(times - edge - delay, 0, None)
    values = final + (start - final) * np.exp(-moving / tau)
    return times, values, final, lsb


@pytest.mark.parametrize("load_ohm", [367.0, 449.0])
@pytest.mark.parametrize("rising", [True, False])
def test_settling_band_follows_the_run_lsb(load_ohm, rising):
    tau, delay = 0.6e-9, 1.0e-9
    times, values, final, lsb = exponential_step(load_ohm, tau, delay, rising=rising)
    expected = delay + tau * np.log(2 * 1023)
    assert measure.settling_time(times, values, 10e-9, final, lsb) == pytest.approx(expected, rel=2e-3)


def test_settling_is_measured_from_the_edge_not_from_zero():
    times, values, final, lsb = exponential_step(400.0, 0.5e-9, 1.0e-9, edge=20e-9)
    assert measure.settling_time(times, values, 20e-9, final, lsb) == pytest.approx(1e-9 + 0.5e-9 * np.log(2046), rel=2e-3)


def test_worst_of_two_steps_in_both_orders():
    fast = exponential_step(400.0, 0.4e-9, 1.0e-9)
    slow = exponential_step(400.0, 0.7e-9, 1.0e-9, rising=False)
    results = [measure.settling_time(t, v, 10e-9, f, l) for t, v, f, l in (fast, slow)]
    assert max(results) == pytest.approx(1e-9 + 0.7e-9 * np.log(2046), rel=2e-3)
    assert max(results[::-1]) == max(results)


def test_settling_stops_before_the_next_step():
    times, values, final, lsb = exponential_step(400.0, 0.5e-9, 1.0e-9)
    values = values.copy()
    values[times > 60e-9] = 0.0
    expected = 1e-9 + 0.5e-9 * np.log(2046)
    assert measure.settling_time(times, values, 10e-9, final, lsb, stop=55e-9) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 10e-9, final, lsb)


def test_unsettled_record_fails():
    times, values, final, lsb = exponential_step(400.0, 20e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 10e-9, final, lsb)


def test_code_errors_count_level_and_cell_misses():
    codes = np.array([0, 5, 512, 1023])
    lsb = 2e-6
    levels = codes * lsb
    count, _ = measure.code_errors(codes, levels, 0.0, 1023 * lsb)
    assert count == 0
    levels[1] += 1.5 * lsb
    count, wrong = measure.code_errors(codes, levels, 0.0, 1023 * lsb)
    assert count == 1 and wrong[1]
    levels[1] -= 1.5 * lsb
    cells = np.zeros((4, 3), dtype=bool)
    expected = cells.copy()
    expected[2, 1] = True
    count, wrong = measure.code_errors(codes, levels, 0.0, 1023 * lsb, cells, expected)
    assert count == 1 and wrong[2]


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.inl_dnl([1.0])
    with pytest.raises(measure.MeasureError):
        measure.inl_dnl([0.0, float("nan"), 1.0])
    with pytest.raises(measure.MeasureError):
        measure.segmented_transfer(np.zeros(63), np.zeros(16))
    missing = tmp_path / "none.txt"
    assert measure.main([str(missing)]) != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0\n1.0e-3\nabc\n")
    assert measure.main([str(garbled)]) != 0


def test_inl_at_chosen_codes_equals_the_whole_curve():
    units = [UNIT] * 63
    units[5] += 0.30e-6
    order = [5] + [unit for unit in range(63) if unit != 5]
    levels = differential(units, order)
    inl, _ = measure.inl_dnl(levels)
    codes = np.array([0, 7, 15, 16, 23, 31, 500, 1008, 1023])
    picked = measure.inl_at(codes, levels[codes])
    assert np.allclose(picked, inl[codes], atol=1e-12)
    assert picked[3] == pytest.approx(0.295, abs=2e-3)


@pytest.mark.parametrize("codes", [[1, 16, 1023], [0, 16, 1008], [0, 16, 16, 1023], [0, 32, 16, 1023]])
def test_inl_at_needs_end_points_and_increasing_codes(codes):
    with pytest.raises(measure.MeasureError):
        measure.inl_at(np.array(codes), np.linspace(0, 1, len(codes)))


def test_inl_difference_finds_the_worst_code_in_both_orders():
    first = np.array([0.0, 0.1, -0.2, 0.05])
    second = np.array([0.0, 0.12, 0.1, 0.0])
    assert measure.inl_difference(first, second) == pytest.approx((0.3, 2))
    assert measure.inl_difference(second, first) == pytest.approx((0.3, 2))
    with pytest.raises(measure.MeasureError):
        measure.inl_difference(first, second[:3])


def test_sfdr_of_a_tone_with_one_harmonic():
    count, cycles = 4096, 199
    phase = 2 * np.pi * cycles * np.arange(count) / count
    record = np.sin(phase) + 1e-3 * np.sin(3 * phase + 0.4)
    value, spur = measure.sfdr(record, cycles)
    assert value == pytest.approx(60.0, abs=1e-6)
    assert spur == 3 * cycles
    # A larger spur above the searched band is not counted
    record += 1e-2 * np.sin(2 * np.pi * 1500 * np.arange(count) / count)
    value, spur = measure.sfdr(record, cycles, bins_per_nyquist=1024)
    assert value == pytest.approx(60.0, abs=1e-6) and spur == 3 * cycles
    # Over the whole record it is the worst
    assert measure.sfdr(record, cycles)[1] == 1500


@pytest.mark.parametrize("samples, cycles", [(np.ones(4000), 199), (np.zeros(4096), 0), (np.ones(4096), 3000)])
def test_sfdr_refuses_bad_records(samples, cycles):
    with pytest.raises(measure.MeasureError):
        measure.sfdr(samples, cycles)
