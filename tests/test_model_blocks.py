import numpy as np
import pytest

from tarseq import afps, gates, model_blocks
from tarseq.benchrun import BenchError


def step_record(delay, tau, edge=10.0, start=0.1, final=-0.3, stop=30.0):
    times = np.linspace(0, stop, 30001)
    since = np.clip(times - edge - delay, 0, None)
    values = final + (start - final) * np.exp(-since / tau)
    return times, values


@pytest.mark.parametrize("delay, tau", [(0.9, 0.44), (1.5, 0.3)])
def test_fit_recovers_delay_and_time_constant(delay, tau):
    times, values = step_record(delay, tau)
    fitted_delay, fitted_tau, step = model_blocks.fit_step(times, values, 10.0, 29.0)
    assert fitted_delay == pytest.approx(delay, abs=2e-3)
    assert fitted_tau == pytest.approx(tau, rel=2e-3)
    assert step == pytest.approx(-0.4, rel=1e-3)


def test_fit_refuses_a_flat_record():
    times = np.linspace(0, 30, 3001)
    with pytest.raises(BenchError):
        model_blocks.fit_step(times, np.zeros_like(times), 10.0, 29.0)


def test_crossing_is_interpolated_and_needs_one():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert model_blocks.crossing(times, values, 0.25, 0.5) == pytest.approx(1.25)
    with pytest.raises(BenchError):
        model_blocks.crossing(times, values, 2.0, 0.5)


def test_sentinels_agree_only_within_their_tolerance():
    tolerance = model_blocks.SENTINEL_TOLERANCE
    model_blocks.check_sentinels((16e-6, 8e-6), (16e-6 * (1 + tolerance / 2), 8e-6))
    with pytest.raises(BenchError):
        model_blocks.check_sentinels((16e-6, 8e-6), (16e-6, 8e-6 * (1 + 3 * tolerance)))
    with pytest.raises(BenchError):
        model_blocks.check_sentinels((16e-6 * (1 + 3 * tolerance), 8e-6), (16e-6, 8e-6))


def test_inside_codes_hold_the_end_points_and_every_segment():
    codes = model_blocks.inside_codes()
    assert codes[0] == 0 and codes[-1] == 1023 and len(codes) == 192
    assert all(16 * step + 7 in codes and 16 * step + 15 in codes for step in range(64))
    assert model_blocks.inside_codes((0,)) == [16 * step for step in range(64)]


def evaluate(condition, index):
    """A gate or hold condition of the static decks at one sweep index."""
    text = condition.replace("v(index)", repr(float(index))).replace("&&", " and ").replace("||", " or ")
    return bool(eval(text))


@pytest.mark.parametrize("flags", [[0, 1, 1, 0, 1], [1, 1, 1], [0, 0, 0], [1, 0, 0, 0, 1, 1]])
def test_index_condition_holds_exactly_at_the_set_indices(flags):
    condition = model_blocks.index_condition(flags)
    assert [evaluate(condition, index) for index in range(len(flags))] == [bool(flag) for flag in flags]
    assert model_blocks.index_runs([0, 1, 1, 0, 1]) == [(1, 2), (4, 4)]


def test_index_levels_take_each_value_at_its_index():
    assert model_blocks.index_levels([0.0, 0.0]) == "0"
    assert model_blocks.index_levels([0.0, -0.2, 0.2]) == "pwl(v(index), 0, 0, 1, -0.2, 2, 0.2)"


def switched(order, ranks):
    states = np.array([model_blocks.code_cells(code, ranks) for code in order])
    return np.sum(states[1:] != states[:-1], axis=1)


def test_transfer_order_changes_segment_by_one_unit():
    ranks = list(np.random.default_rng(3).permutation(63) + 1)
    codes = model_blocks.inside_codes()
    order = model_blocks.transfer_order(codes)
    assert sorted(order) == codes and order[:6] == [0, 7, 15, 31, 23, 16]
    changes = switched(order, ranks)
    segment_change = np.diff(np.array(order) >> 4) != 0
    assert np.all(changes[segment_change] == 1) and np.max(changes) == 3


def test_code_cells_follow_the_ranks_and_the_low_bits():
    ranks = list(np.random.default_rng(5).permutation(63) + 1)
    for code in (0, 15, 16, 500, 1023):
        on = model_blocks.code_cells(code, ranks)
        assert np.count_nonzero(on[:63]) == code >> 4
        assert [bool(code >> bit & 1) for bit in range(4)] == list(on[63:])
        assert all(on[unit] == (ranks[unit] <= code >> 4) for unit in range(63))


def test_block_points_hold_the_sentinels_cells_and_slopes():
    points = model_blocks.block_points()
    assert all(point.held for point in points)
    assert [list(np.flatnonzero(point.on)) for point in points[:3]] == [[], [0], [66]]
    for bit, index in enumerate(model_blocks.LSB_ALONE):
        assert list(np.flatnonzero(points[index].on)) == [63 + bit] and points[index].shift == (0.0, 0.0)
    for side, name in enumerate("pn"):
        shifts = [points[index].shift[side] for index in model_blocks.SLOPES[name]]
        assert shifts == [-model_blocks.SLOPE_STEP, 0.0, model_blocks.SLOPE_STEP]
        assert not any(points[index].on.any() for index in model_blocks.SLOPES[name])
    on = points[model_blocks.UNITS_ON].on
    assert np.all(on[:63]) and not np.any(on[63:])
    trim = model_blocks.TRIM_POINTS
    assert [point.held for point in trim] == [True, False] * 64
    assert [int(np.count_nonzero(point.on[:63])) for point in trim[::2]] == list(range(64))
    assert all(np.array_equal(point.on[:63], np.arange(63) < np.count_nonzero(point.on)) for point in trim)


def held_run(cells, base_p=2e-9, base_n=1.0e-3, load=400.0, g_on=2e-3, g_off=1e-9, vdd=3.3):
    """The held block runs of a known set of cells and slopes."""
    points = model_blocks.block_points()
    hold = vdd - model_blocks.HOLD_DROP
    total = float(np.sum(cells))
    vcp, vcn, outp, outn = [], [], [], []
    for point in points:
        shift_p, shift_n = point.shift
        on = float(np.sum(cells[point.on]))
        vcp.append(base_p + on + g_off * 67 * shift_p)
        vcn.append(base_n - on + g_on * total * shift_n)
        outp.append(hold + shift_p)
        outn.append(hold + shift_n)
    outp, outn = np.array(outp), np.array(outn)
    held = {"i(vcp)": np.array(vcp), "i(vcn)": np.array(vcn), "v(outp_j)": outp, "v(outn_j)": outn,
            "i(vlp)": (vdd - outp) / load, "i(vln)": (vdd - outn) / load}
    units = {f"i(vdu{unit})": np.array([cells[unit] * (1 if point.on[unit] else 0.999) for point in points])
             for unit in range(63)}
    return {"held": held, "units": units}


def test_parameters_take_units_from_meters_and_lsb_cells_from_their_points():
    cells = np.concatenate([np.full(63, 16e-6) * (1 + 1e-3 * np.sin(np.arange(63))), [1e-6, 2e-6, 4e-6, 8e-6]])
    found = model_blocks.parameters(held_run(cells), 3.3)
    np.testing.assert_allclose(found.cells, cells, rtol=1e-9)
    assert found.load_p_ohm == pytest.approx(400) and found.hold_v == pytest.approx(3.1)
    assert found.g_on == pytest.approx(2e-3) and found.g_off == pytest.approx(1e-9)
    assert found.base_p == pytest.approx(2e-9)
    assert model_blocks.sentinel(held_run(cells)["held"]) == pytest.approx((cells[0], cells[66]))


def test_parameters_refuse_a_missing_unit_meter():
    cells = np.concatenate([np.full(63, 16e-6), [1e-6, 2e-6, 4e-6, 8e-6]])
    run = held_run(cells)
    del run["units"]["i(vdu40)"]
    with pytest.raises(BenchError, match="unit currents"):
        model_blocks.parameters(run, 3.3)


def trim_run(currents):
    """A natural-order trim sweep, held then free, of known unit currents on 400 ohm loads."""
    levels = np.concatenate([[0.0], np.cumsum(2 * currents)])
    swept = np.repeat(levels, 2)
    swept[0::2] += 1e-7       # the held points read another level, which must not count
    return {"i(vlp)": 1e-3 + swept / 2, "i(vln)": 1e-3 - swept / 2}


def test_trim_order_comes_from_the_free_steps():
    currents = 16e-6 * (1 + 0.01 * np.random.default_rng(11).standard_normal(63))
    sequence = model_blocks.trim_sequence({"trim": trim_run(currents)})
    assert sequence.order == afps.search(afps.unit_errors(currents)).order
    with pytest.raises(BenchError, match="trim sweep"):
        model_blocks.trim_sequence({"trim": {name: values[:-1] for name, values in trim_run(currents).items()}})


def test_block_runs_give_parameters_order_and_sentinel(monkeypatch, tmp_path):
    cells = np.concatenate([np.full(63, 16e-6) * (1 + 1e-3 * np.cos(np.arange(63))), [1e-6, 2e-6, 4e-6, 8e-6]])
    found = held_run(cells)
    found["trim"] = trim_run(cells[:63])
    monkeypatch.setattr(model_blocks.benchrun, "simulate", lambda *arguments, **options: found)
    parameters, sequence, sentinel = model_blocks.block_runs(tmp_path, "header.spice", "cells.spice", 3.3)
    np.testing.assert_allclose(parameters.cells, cells, rtol=1e-9)
    assert sequence.order == afps.search(afps.unit_errors(cells[:63])).order
    assert sentinel == pytest.approx((cells[0], cells[66]))


def test_transfer_points_hold_each_code_before_its_level():
    ranks = list(range(1, 64))
    order = [0, 15, 31, 16]
    points = model_blocks.transfer_points(ranks, order)
    assert len(points) == 3 + 2 * len(order)
    for index, code in enumerate(order):
        held, free = points[3 + 2 * index], points[4 + 2 * index]
        assert held.held and not free.held
        assert np.array_equal(held.on, free.on) and np.array_equal(free.on, model_blocks.code_cells(code, ranks))


def test_transfer_levels_come_back_in_code_order():
    order = [0, 15, 31, 16, 1023]
    levels = np.array([9.0, 9.0, 9.0] + [value for code in order for value in (-1.0, float(code))])
    codes, found = model_blocks.transfer_levels({"i(vlp)": levels, "i(vln)": np.zeros_like(levels)}, order)
    assert list(codes) == sorted(order) and list(found) == sorted(order)
    with pytest.raises(BenchError):
        model_blocks.transfer_levels({"i(vlp)": levels[:-1], "i(vln)": np.zeros(levels.size - 1)}, order)


def static_parameters():
    cells = np.concatenate([np.full(63, 16e-6) * (1 + 1e-3 * np.sin(np.arange(63))), [1e-6, 2e-6, 4e-6, 8e-6]])
    return model_blocks.Parameters(avdd=3.3, hold_v=3.1, load_p_ohm=400, load_n_ohm=401, base_p=1e-9,
                                   base_n=float(np.sum(cells)) + 2e-9, cells=cells, g_on=2e-3, g_off=1e-9)


def test_parameter_file_names_every_cell():
    parameters = static_parameters()
    names = [line.split()[0] for line in parameters.text().splitlines()]
    assert len(names) == len(set(names)) == 8 + 67
    assert "unit62_a" in names and "lsb3_a" in names
    assert parameters.full_scale() == pytest.approx(float(np.sum(parameters.cells)) * 1024 / 1023)

    figures = np.linspace(0.5, 0.9, 67)
    parameters.dynamics = model_blocks.Dynamics(on_delay=figures, off_delay=figures + 0.01, on_tau=figures / 2,
                                                off_tau=figures / 2 + 0.01)
    lines = dict(line.split() for line in parameters.text().splitlines())
    assert len(lines) == 8 + 67 * 5
    assert float(lines["unit0_on_delay_ns"]) == pytest.approx(0.5)
    assert float(lines["lsb3_off_tau_ns"]) == pytest.approx(0.46)
    assert float(lines["unit62_a"]) == pytest.approx(parameters.cells[62])


def test_voltages_follow_the_load_lines():
    parameters = static_parameters()
    parameters.g_on, parameters.g_off = 0.0, 0.0
    on = np.zeros(67, dtype=bool)
    on[:10] = True
    outp, outn = parameters.voltages(on)
    current = float(np.sum(parameters.cells[:10]))
    assert outp == pytest.approx(3.3 - 400 * (1e-9 + current), abs=1e-12)
    assert outn == pytest.approx(3.3 - 401 * (float(np.sum(parameters.cells)) + 2e-9 - current), abs=1e-12)


# Known answer of the dynamic fit: steps of known delay and time constant, and gates
# that cross at known times

GROUP_FIGURES = {"units": ((0.90, 0.43), (0.93, 0.41)), "LSB cells": ((0.97, 0.40), (1.01, 0.42))}


def fit_record(parameters, figures=GROUP_FIGURES, scale=1.0):
    """The differential output of the fit pattern, each step of the size the static
    levels give and of the group's delay and time constant."""
    states, edges = model_blocks.fit_pattern()
    times = np.linspace(0, edges[-1] + model_blocks.PERIOD, 200001)
    output = np.zeros_like(times)
    groups = [figures[name] for name, _ in model_blocks.GROUPS]
    for step, edge in enumerate(edges):
        delay, tau = groups[step // 2][step % 2]
        before, after = parameters.voltages(states[step]), parameters.voltages(states[step + 1])
        size = scale * ((after[1] - after[0]) - (before[1] - before[0]))
        since = np.clip(times - edge - delay, 0, None)
        output += size * (1 - np.exp(-since / tau))
    return {"time": times * 1e-9, "v(outn)": output, "v(outp)": np.zeros_like(times)}


def ramp_edge(crossing, rising):
    """Gates that swap in 0.2 ns and cross at the given time."""
    times = np.array([-0.5, crossing - 0.1, crossing + 0.1, 6.0])
    low, high = np.array([0.0, 0.0, 3.3, 3.3]), np.array([3.3, 3.3, 0.0, 0.0])
    return gates.Edge(times=times, swp=low if rising else high, swn=high if rising else low)


def skewed_drive():
    on_crossing = 0.80 + 0.002 * np.arange(67)
    off_crossing = 0.85 - 0.001 * np.arange(67)
    drive = gates.GateDrive(on=[ramp_edge(time, True) for time in on_crossing],
                            off=[ramp_edge(time, False) for time in off_crossing])
    return drive, on_crossing, off_crossing


def test_fit_gives_every_cell_its_group_figures_and_its_own_skew():
    parameters = static_parameters()
    fits = model_blocks.step_fits(fit_record(parameters), parameters)
    drive, on_crossing, off_crossing = skewed_drive()
    dynamics = model_blocks.cell_dynamics(fits, drive)

    for name, cells in model_blocks.GROUPS:
        cells = list(cells)
        (on_delay, on_tau), (off_delay, off_tau) = GROUP_FIGURES[name]
        np.testing.assert_allclose(dynamics.on_delay[cells],
                                   on_delay + on_crossing[cells] - np.mean(on_crossing[cells]), atol=2e-3)
        np.testing.assert_allclose(dynamics.off_delay[cells],
                                   off_delay + off_crossing[cells] - np.mean(off_crossing[cells]), atol=2e-3)
        np.testing.assert_allclose(dynamics.on_tau[cells], on_tau, rtol=2e-3)
        np.testing.assert_allclose(dynamics.off_tau[cells], off_tau, rtol=2e-3)
        on, off = fits[name]
        assert on.size > 0 > off.size
    assert dynamics.on_delay[5] - dynamics.on_delay[4] == pytest.approx(0.002, abs=1e-9)


def test_fit_refuses_steps_that_the_static_levels_do_not_give():
    parameters = static_parameters()
    with pytest.raises(BenchError, match="static levels"):
        model_blocks.step_fits(fit_record(parameters, scale=0.9), parameters)


@pytest.mark.parametrize("delay", [-0.2, model_blocks.PERIOD])
def test_cell_delays_must_stay_inside_the_period(delay):
    parameters = static_parameters()
    fits = model_blocks.step_fits(fit_record(parameters), parameters)
    on, off = fits["units"]
    fits["units"] = (model_blocks.StepFit(delay=delay, tau=on.tau, size=on.size, expected=on.expected), off)
    with pytest.raises(BenchError, match="CLK period"):
        model_blocks.cell_dynamics(fits, skewed_drive()[0])


def test_fit_pattern_switches_each_group_on_and_off_once():
    states, edges = model_blocks.fit_pattern()
    assert states.shape == (len(edges) + 1, 67) and not states[0].any() and not states[-1].any()
    assert np.allclose(np.diff(edges), model_blocks.PERIOD)
    switched = np.sum(states[1:] != states[:-1], axis=0)
    assert np.all(switched == 2)


def test_levels_file_must_hold_levels(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("level 0 1.0e-9 1.0e-3\nlevel 1 2.0e-6\n")
    with pytest.raises(BenchError):
        model_blocks.read_levels(path)
    path.write_text("nothing here\n")
    with pytest.raises(BenchError):
        model_blocks.read_levels(path)


def instances(deck):
    return [line.split()[0] for line in deck.splitlines() if line.startswith("x")]


def test_static_decks_expand_the_core_and_loads_in_one_order():
    ranks = list(range(1, 64))
    blocks = model_blocks.block_deck("header.spice", "cells.spice", 3.3)
    transfer = model_blocks.transfer_deck("header.spice", "cells.spice", ranks, model_blocks.inside_codes())
    assert instances(blocks) == instances(transfer) == ["xsteer", "xload"]
    assert "tarseq_steering_metered" in blocks and "tarseq_steering_metered" not in transfer
    points = len(model_blocks.block_points())
    assert f"dc vindex 0 {points - 1} 1" in blocks and f"dc vindex {points} {points + 127} 1" in blocks
    assert "write trim.raw" not in model_blocks.block_deck("header.spice", "cells.spice", 3.3, trim=False)
