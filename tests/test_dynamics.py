import numpy as np
import pytest

from tarseq import dynamics
from tarseq.benchrun import BenchError

RECORD, CYCLES = 128, 7


def ideal(latency, lsb=1e-3, offset=0.2):
    codes = dynamics.tone_codes(RECORD, CYCLES)
    return codes, offset + lsb * dynamics.ideal_waveform(codes, RECORD, latency)


def test_ideal_levels_leave_no_residual():
    codes, samples = ideal(4.375)
    figures = dynamics.spectrum_figures(samples, codes, CYCLES, RECORD)
    # Sampled levels fix the latency only to within one sample step
    assert abs(figures["latency"] - 4.375) <= dynamics.PERIOD / dynamics.SAMPLES_PER_PERIOD
    assert figures["residual_spur"] < -200
    assert figures["sfdr"] == pytest.approx(figures["ideal_sfdr"])


def test_a_second_harmonic_is_the_residual_spur():
    codes, samples = ideal(1.25)
    phase = 2 * np.pi * CYCLES * (np.arange(RECORD * dynamics.SAMPLES_PER_PERIOD) + 0.5) / (RECORD * 16)
    # -66 dBc of a tone of 511.5 LSB at 1 mV a LSB
    harmonic = 511.5e-3 * 10 ** (-66 / 20) * np.cos(2 * phase)
    figures = dynamics.spectrum_figures(samples + harmonic, codes, CYCLES, RECORD)
    assert figures["residual_bin"] == 2 * CYCLES
    assert figures["residual_spur"] == pytest.approx(-66, abs=0.1)


def test_latency_past_the_search_is_refused():
    codes, samples = ideal(1.25)
    with pytest.raises(BenchError, match="latency"):
        dynamics.residual(samples, np.roll(codes, 40), RECORD)


def test_the_pilot_only_checks_the_fixed_record():
    record = dynamics.TONE[0]
    per_code = dynamics.ITERATION_BUDGET / record
    assert dynamics.check_budget(per_code) == pytest.approx(dynamics.ITERATION_BUDGET)
    with pytest.raises(BenchError, match=f"{per_code * 1.01:.1f} iterations"):
        dynamics.check_budget(per_code * 1.01)


def test_the_tone_is_coherent_and_near_5_mhz():
    record, cycles = dynamics.TONE
    assert (record, cycles) == (224, 11)
    assert np.gcd(record, cycles) == 1
    assert all(cycles % k for k in range(2, cycles))
    assert 4.0 < cycles * 100 / record < 6.0


def test_steps_rest_before_and_after_every_move():
    codes, moves = dynamics.step_codes()
    for _, start, end, index in moves:
        assert codes[index - dynamics.REST:index] == [start] * dynamics.REST
        assert codes[index:index + dynamics.REST] == [end] * dynamics.REST
    assert {(start, end) for _, start, end, _ in moves} >= {(511, 512), (512, 511), (15, 16), (16, 15)}


def test_sample_header_draws_the_kits_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    models = "/kit/models"
    header.write_text("\n".join([
        "* tt",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        ".option seed=7 method=gear reltol=1e-4 klu",
        ".temp 27",
    ]) + "\n")
    text = dynamics.sample_header(header, tmp_path).read_text()
    assert text.count("_mismatch") == 5
    assert "dio_tt\n" in text
    assert ".option seed=1 method=gear reltol=1e-4 klu" in text
    with pytest.raises(BenchError):
        dynamics.sample_header(tmp_path / "sample_header.spice", tmp_path)
