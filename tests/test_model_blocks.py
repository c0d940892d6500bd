import numpy as np
import pytest

from tarseq import gates, model_blocks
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
