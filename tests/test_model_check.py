import importlib.util
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tarseq import model_agreement, model_blocks, model_check
from tarseq.benchrun import BenchError

ROOT = model_check.ROOT
FAULTS = ROOT / "tests" / "faults"


def write(path, text):
    path.write_text(text)
    return path


ROW = """
[[spec]]
name = "model_agreement_project"
figure = "model_agreement.inl_difference_lsb"
max = 0.01
"""


def test_agreement_limit_comes_from_the_configuration_or_its_includes(tmp_path):
    write(tmp_path / "limits.toml", ROW)
    config = write(tmp_path / "config.toml", f'include = "{tmp_path / "limits.toml"}"\n')
    assert model_check.agreement_limit(config) == 0.01
    config = write(tmp_path / "config.toml", ROW)
    assert model_check.agreement_limit(config) == 0.01


@pytest.mark.parametrize("text", ["", ROW.replace("max = 0.01", "min = 0.01"),
                                  ROW.replace("model_agreement.inl", "spectrum.inl")])
def test_agreement_limit_fails_without_its_row(tmp_path, text):
    with pytest.raises(BenchError):
        model_check.agreement_limit(write(tmp_path / "config.toml", text))


def test_check_codes_hold_the_end_points_and_every_segment():
    codes = model_check.CHECK_CODES
    assert codes[0] == 0 and codes[-1] == 1023 and len(codes) == 65
    assert sorted(code >> 4 for code in codes[:-1]) == list(range(64))
    order = model_blocks.transfer_order(codes)
    assert sorted(order) == codes


def test_output_resistance_is_read_at_the_row_supply():
    _, _, resistance_row = model_check.locked()
    assert model_check.row_supplies(resistance_row) == [3.0]
    assert model_check.row_supplies({"name": "r", "at": {"vdd": [3.0, 3.6]}}) == [3.0, 3.6]
    with pytest.raises(BenchError):
        model_check.row_supplies({"name": "r"})


def kit(tmp_path, monkeypatch):
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_sample_header_draws_mismatch_with_a_fixed_seed(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    corner, _, _ = model_check.locked()
    text = model_check.setup(tmp_path, corner, 3.3, sample=1).read_text()
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch", "dio_tt"):
        assert section in text
    assert ".option seed=1 method=gear reltol=1e-4 klu" in text
    assert ".param vdd=3.3" in text and ".param dvdd=1.2" in text and ".temp 27" in text
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_typical_header_has_no_mismatch_and_takes_the_supply(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    corner, _, _ = model_check.locked()
    text = model_check.setup(tmp_path, corner, 3.0, name="low").read_text()
    assert "_mismatch" not in text and "seed" not in text
    assert ".param vdd=3.0" in text


def agreement_run(monkeypatch, tmp_path, difference):
    kit(tmp_path, monkeypatch)
    monkeypatch.setattr(model_check, "CONFIG", write(tmp_path / "config.toml", ROW))
    found = {"inl_difference_lsb": difference, "inl_difference_code": 512, "codes_compared": 192}
    monkeypatch.setattr(model_agreement, "agreement", lambda *arguments, **options: found)
    return model_check.agreement_check(tmp_path)


def test_agreement_check_names_a_miss_above_the_limit(monkeypatch, tmp_path, capsys):
    assert agreement_run(monkeypatch, tmp_path, 0.009) == []
    assert "inl_difference_lsb = 0.009000" in capsys.readouterr().out
    misses = agreement_run(monkeypatch, tmp_path, 0.0123)
    assert misses == ["model agreement 0.012300 LSB above its limit of 0.01 LSB"]


def test_agreement_check_refuses_a_difference_that_is_not_a_number(monkeypatch, tmp_path):
    with pytest.raises(BenchError):
        agreement_run(monkeypatch, tmp_path, math.nan)


def test_command_fails_without_the_row(monkeypatch, tmp_path, capsys):
    kit(tmp_path, monkeypatch)
    monkeypatch.setattr(model_check, "CONFIG", write(tmp_path / "config.toml", ""))
    assert model_check.main(["--agreement", str(tmp_path / "run")]) == 2
    assert "model agreement" not in capsys.readouterr().out


# Planted model faults, applied to a copy of the parameter writer

UNITS = np.linspace(15.9e-6, 16.1e-6, model_blocks.UNITS)


def written_units(module):
    cells = np.concatenate([UNITS, [1e-6, 2e-6, 4e-6, 8e-6]])
    parameters = module.Parameters(avdd=3.3, hold_v=3.1, load_p_ohm=400, load_n_ohm=400, base_p=0, base_n=1e-3,
                                   cells=cells, g_on=0.02, g_off=1e-12)
    values = dict(line.split() for line in parameters.text().splitlines())
    return np.array([float(values[f"unit{unit}_a"]) for unit in range(model_blocks.UNITS)])


def patched(tmp_path, name):
    if shutil.which("git") is None:
        pytest.fail("git is needed to apply the fault patches")
    (tmp_path / "tarseq").mkdir()
    shutil.copy(ROOT / "tarseq" / "model_blocks.py", tmp_path / "tarseq")
    patch = FAULTS / name
    assert patch.read_text().lower().startswith("deliberate test bug")
    subprocess.run(["git", "apply", "--include=tarseq/model_blocks.py", str(patch)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location(f"faulty_{tmp_path.name}", tmp_path / "tarseq" / "model_blocks.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def test_parameter_writer_writes_each_unit_its_own_current():
    assert np.allclose(written_units(model_blocks), UNITS, rtol=1e-9)


def test_units_mean_fault_writes_the_mean_everywhere(tmp_path):
    assert np.allclose(written_units(patched(tmp_path, "model_units_mean.patch")), np.mean(UNITS), rtol=1e-9)


def test_units_exchanged_fault_swaps_exactly_two_units(tmp_path):
    written = written_units(patched(tmp_path, "model_units_exchanged.patch"))
    changed = np.flatnonzero(~np.isclose(written, UNITS, rtol=1e-9))
    assert list(changed) == [10, 40]
    assert written[10] == pytest.approx(UNITS[40]) and written[40] == pytest.approx(UNITS[10])
