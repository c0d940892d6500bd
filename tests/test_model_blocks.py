import numpy as np
import pytest

from tarseq import model_blocks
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


def settling_record(steps):
    times = np.linspace(0, 69.5e-9, 69501)
    clock = np.where((times * 1e9 % 20) >= 10, 1.2, 0.0)
    output = np.zeros_like(times)
    for edge, delay, tau, size in steps:
        since = np.clip(times * 1e9 - edge - delay, 0, None)
        output += size * (1 - np.exp(-since / tau))
    return {"time": times, "v(clk)": clock, "v(outn)": output, "v(outp)": np.zeros_like(times)}


def test_settling_averages_both_steps_and_gives_their_spread():
    found = model_blocks.settling(settling_record([(30.0, 0.8, 0.40, 1e-2), (50.0, 1.0, 0.50, -1e-2)]), 1.2)
    assert found["delay_ns"] == pytest.approx(0.9, abs=3e-3)
    assert found["tau_ns"] == pytest.approx(0.45, rel=3e-3)
    assert found["delay_spread_ns"] == pytest.approx(0.2, abs=3e-3)
    assert found["tau_spread_ns"] == pytest.approx(0.1, abs=2e-3)


@pytest.mark.parametrize("steps", [
    [(30.0, 0.8, 0.4, 1e-2), (50.0, 0.8, 0.4, 1e-2)],
    [(30.0, 0.8, 0.4, 1e-5), (50.0, 0.8, 0.4, -1e-2)],
    [(30.0, 0.8, 0.4, 1e-2), (50.0, 0.8, 0.4, -1e-5)],
])
def test_settling_refuses_steps_that_do_not_mirror(steps):
    with pytest.raises(BenchError):
        model_blocks.settling(settling_record(steps), 1.2)


def test_crossing_is_interpolated_and_needs_one():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert model_blocks.crossing(times, values, 0.25, 0.5) == pytest.approx(1.25)
    with pytest.raises(BenchError):
        model_blocks.crossing(times, values, 2.0, 0.5)


def test_sentinels_agree_only_within_their_tolerance():
    model_blocks.check_sentinels((16e-6, 8e-6), (16e-6 * (1 + 5e-5), 8e-6))
    with pytest.raises(BenchError):
        model_blocks.check_sentinels((16e-6, 8e-6), (16e-6, 8e-6 * (1 + 3e-4)))
    with pytest.raises(BenchError):
        model_blocks.check_sentinels((16e-6 * (1 + 3e-4), 8e-6), (16e-6, 8e-6))


def test_inside_codes_hold_the_end_points_and_every_segment():
    codes = model_blocks.inside_codes()
    assert codes[0] == 0 and codes[-1] == 1023 and len(codes) == 192
    assert all(16 * step + 7 in codes and 16 * step + 15 in codes for step in range(64))


def test_parameter_file_names_every_cell():
    parameters = model_blocks.Parameters(avdd=3.3, hold_v=3.1, load_p_ohm=400, load_n_ohm=401, base_p=1e-9,
                                         base_n=1.023e-3, cells=np.full(67, 16e-6), g_on=0.02, g_off=1e-12)
    names = [line.split()[0] for line in parameters.text().splitlines()]
    assert len(names) == len(set(names)) == 8 + 67
    assert "unit62_a" in names and "lsb3_a" in names
    assert parameters.full_scale() == pytest.approx(67 * 16e-6 * 1024 / 1023)


def test_levels_file_must_hold_levels(tmp_path):
    path = tmp_path / "model.log"
    path.write_text("level 0 1.0e-9 1.0e-3\nlevel 1 2.0e-6\n")
    with pytest.raises(BenchError):
        model_blocks.read_levels(path)
    path.write_text("nothing here\n")
    with pytest.raises(BenchError):
        model_blocks.read_levels(path)
