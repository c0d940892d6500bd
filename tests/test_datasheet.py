import numpy as np
import pytest

from tarseq import datasheet, function_plan
from tarseq.datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"

# A made-up run: three tt samples and two slow_cold samples, one figure at three corners, one at tt
VALUES = HEADER + """\
inl,tt sample 1,0.20,LSB,schematic
inl,tt sample 2,0.30,LSB,schematic
inl,tt sample 3,0.25,LSB,schematic
inl,slow_cold sample 1,0.40,LSB,schematic
inl,slow_cold sample 2,0.10,LSB,schematic
inl_stretch,tt sample 1,0.20,LSB,schematic
inl_stretch,tt sample 2,0.30,LSB,schematic
inl_stretch,tt sample 3,0.25,LSB,schematic
inl_stretch,slow_cold sample 1,0.40,LSB,schematic
inl_stretch,slow_cold sample 2,0.10,LSB,schematic
full_scale,tt,1.024,mA,schematic
full_scale,slow_cold,1.020,mA,schematic
full_scale,fast_hot,1.030,mA,schematic
output_resistance,slow_cold vdd=3.0,57.0,Mohm,schematic
power,tt,10.4,mW,schematic
"""

ROWS = [
    {"name": "inl", "figure": "linearity.inl_lsb", "max": 0.75, "samples": 10, "unit": "LSB"},
    {"name": "inl_stretch", "figure": "linearity.inl_lsb", "max": 0.5, "stretch": True, "unit": "LSB"},
    {"name": "full_scale", "figure": "full_scale.full_scale_ma", "min": 0.9728, "max": 1.0752, "unit": "mA"},
    {"name": "output_resistance", "figure": "output_resistance.rout_mohm", "min": 2.0, "unit": "Mohm"},
    {"name": "power", "figure": "function.power_mw", "max": 12, "unit": "mW"},
    {"name": "sfdr", "figure": "spectrum.sfdr_dbc", "min": 62, "stretch": True, "unit": "dBc"},
]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def lines_by_row(tmp_path):
    values = datasheet.read_values(write(tmp_path, VALUES))
    return {line.rows[0]["name"]: line for line in datasheet.gather(ROWS, values)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_is_the_largest_inl_in_either_order(tmp_path, order):
    lines = [
        "inl,tt sample 1,0.3101,LSB,schematic",
        "inl,slow_cold sample 4,0.3656,LSB,schematic",
        "inl,fast_hot sample 2,0.2833,LSB,schematic",
        "dnl,tt sample 1,0.9000,LSB,schematic",
        "full_scale,tt,1.0242,mA,schematic",
    ]
    values = datasheet.read_values(write(tmp_path, HEADER + "\n".join(lines[::order]) + "\n"))
    worst = datasheet.worst_sample(values)
    assert (worst.corner, worst.sample, worst.value) == ("slow_cold", 4, 0.3656)
    assert worst.folder == "slow_cold_sample_4"


def test_worst_sample_needs_a_sampled_row(tmp_path):
    values = datasheet.read_values(write(tmp_path, HEADER + "full_scale,tt,1.0242,mA,schematic\n"))
    with pytest.raises(DatasheetError):
        datasheet.worst_sample(values)


def test_min_typical_max(tmp_path):
    lines = lines_by_row(tmp_path)

    # Typical is the median of the tt samples, min and max span every corner and sample
    assert datasheet.summary(lines["inl"]) == (0.10, 0.25, 0.40)
    assert datasheet.summary(lines["full_scale"]) == (1.020, 1.024, 1.030)
    assert datasheet.summary(lines["power"]) == (None, 10.4, None)
    assert datasheet.summary(lines["sfdr"]) == (None, None, None)

    assert datasheet.conditions(lines["inl"]) == "tt (3 samples), slow_cold (2 samples)"
    assert datasheet.conditions(lines["full_scale"]) == "tt, slow_cold, fast_hot"
    assert datasheet.conditions(lines["output_resistance"]) == "slow_cold, AVDD 3.0 V"
    assert datasheet.conditions(lines["sfdr"]) == ""
    assert "     - not measured" in datasheet.characteristics_table([lines["sfdr"]])


def test_rows_of_one_figure_share_a_line(tmp_path):
    lines = lines_by_row(tmp_path)
    assert [spec["name"] for spec in lines["inl"].rows] == ["inl", "inl_stretch"]
    assert datasheet.limits(lines["inl"]) == "≤ 0.75, ≤ 0.5 (stretch)"
    assert datasheet.limits(lines["full_scale"]) == "0.9728 to 1.0752"
    assert datasheet.unit_of(lines["output_resistance"]) == "MΩ"


def test_rows_of_one_figure_must_agree(tmp_path):
    text = VALUES.replace("inl_stretch,tt sample 2,0.30", "inl_stretch,tt sample 2,0.31")
    with pytest.raises(DatasheetError, match="differ"):
        datasheet.gather(ROWS, datasheet.read_values(write(tmp_path, text)))


def test_unknown_row_fails(tmp_path):
    values = datasheet.read_values(write(tmp_path, HEADER + "gain,tt,40,dB,schematic\n"))
    with pytest.raises(DatasheetError, match="gain"):
        datasheet.gather(ROWS, values)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "spec").mkdir()
    out = tmp_path / "out"
    assert datasheet.main([str(tmp_path), "--out", str(out)]) != 0
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ("", "no column"),
    (HEADER, "no values"),
    ("row,where,value\ninl,tt sample 1,0.2\n", "no column"),
    (HEADER + "inl,tt sample 1,0.2x,LSB,schematic\n", "not a number"),
    (HEADER + "inl,tt sample 1,nan,LSB,schematic\n", "not finite"),
    (HEADER + "inl,tt sample 1,0.2\n", "number of fields"),
    (HEADER + "inl,tt sample 1,0.2,LSB,schematic,extra\n", "number of fields"),
    (HEADER + "inl,typical sample 1,0.2,LSB,schematic\n", "no known corner"),
    (HEADER + "inl,tt sample one,0.2,LSB,schematic\n", "sample"),
    (HEADER + "inl,tt vdd,0.2,LSB,schematic\n", "cannot read"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(write(tmp_path, text))


def test_printed_figure_is_read_and_a_garbled_one_fails(tmp_path):
    (tmp_path / "command.log").write_text("code_errors = 0\npower_mw = 10.3951\nsettle_ns = 4.4x\n")
    assert datasheet.log_figure(tmp_path, "power_mw") == 10.3951
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.log_figure(tmp_path, "settle_ns")
    with pytest.raises(DatasheetError, match="no line"):
        datasheet.log_figure(tmp_path, "power_analog_mw")


def test_step_error_of_a_first_order_step():
    # Both steps settle with 0.5 ns from 0 to +-0.4 V, so the error starts at 1023 LSB and
    # enters the 0.5 LSB band after 0.5 ns * ln(2046)
    steps = function_plan.build_settling().steps
    tau, swing = 0.5, 0.4
    times = np.arange(0.0, steps[-1][1] + 1.0, 0.01)
    level = np.full_like(times, -swing)
    for edge, end, direction in steps:
        target = swing if direction == "rising" else -swing
        since = times - edge
        inside = (since >= 0) & (times <= end)
        level[inside] = target - 2 * target * np.exp(-since[inside] / tau)
    raw = {"time": times * 1e-9, "v(outn)": level / 2, "v(outp)": -level / 2}

    curves = datasheet.step_errors(raw, steps)
    for direction, sign in (("rising", -1), ("falling", 1)):
        since, error, settle = curves[direction]
        assert since[0] == pytest.approx(0.0)
        assert error[0] == pytest.approx(sign * 1023, rel=1e-3)
        assert settle == pytest.approx(tau * np.log(2046), abs=0.01)
