from pathlib import Path

import pytest

from tarseq import core_netlist, function_plan
from tarseq.afps import serial_bits

ROOT = Path(__file__).resolve().parent.parent


def test_core_netlist_is_current(capsys):
    core_netlist.main()
    assert capsys.readouterr().out == (ROOT / "spice" / "tarseq_core.spice").read_text()


def test_settling_run_rests_after_each_step():
    plan = function_plan.build_settling()
    assert [direction for _, _, direction in plan.steps] == ["rising", "falling"]
    assert [code for _, code in plan.code_changes] == [1023, 0]
    changes = [time for time, _ in plan.code_changes]
    for edge, end, _ in plan.steps:
        assert end - edge >= 100 and end <= plan.stop
        assert edge in changes
        assert not [time for time in changes if edge < time < end]


def test_check_window_clocks_the_decoder_alone():
    plan = function_plan.build()
    window = plan.window_rises
    assert len(window) == function_plan.LOAD_CYCLES
    assert window[0] > plan.sload_rise
    # CLK stands still from the serial load to the first code
    assert not [rise for rise in plan.clk_rises if plan.sdi[0][0] < rise < window[-1] + function_plan.PERIOD]
    assert not [time for time, _ in plan.code_changes if time < window[-1]]
    assert max(plan.clk_rises) > window[-1]

    # The vectors' clock rises exactly after reset and in the window
    lines = function_plan.vectors(plan).splitlines()
    assert lines[0].split()[2] == "clk"
    clock = [(float(line.split()[0].rstrip("n")), line.split()[1]) for line in lines[1:]]
    rises = [time for (_, before), (time, after) in zip(clock, clock[1:]) if (before, after) == ("0s", "1s")]
    assert rises == pytest.approx(plan.reset_rises + window)


def test_reset_sets_the_drivers_on_clk_once():
    plan = function_plan.build()
    # One CLK rise after reset, then the decoder's clock alone, all before the first SCLK edge
    assert len(plan.clk_rises) == 1 + len(function_plan.CODES) + 2
    assert plan.rst_release < plan.clk_rises[0] < plan.reset_rises[0]
    assert len(plan.reset_rises) == 3 and plan.reset_rises[-1] + function_plan.PERIOD <= plan.sclk_rises[0]


def test_each_bit_is_set_at_the_sclk_fall_before_its_rise():
    plan = function_plan.build()
    times = [time for time, _ in plan.sdi]
    falls = [rise + function_plan.SCLK_PERIOD / 2 for rise in plan.sclk_rises]
    assert times[1:] == pytest.approx(falls[:-1])
    assert all(time < rise for time, rise in zip(times, plan.sclk_rises))


def test_frame_is_shifted_whole():
    plan = function_plan.build()
    assert [bit for _, bit in plan.sdi] == serial_bits(function_plan.ranks())
    assert len(plan.sclk_rises) == len(serial_bits(function_plan.ranks()))
    assert max(plan.sclk_rises) < plan.sload_rise


def test_power_window_holds_full_scale_steps():
    plan = function_plan.build()
    codes = function_plan.CODES
    rises = plan.clk_rises[-len(codes) - 2:]
    # Code i is registered at rises[i] and reaches the output just after rises[i + 1]
    steps = [rises[index + 1] + 1.0 for index in range(1, len(codes)) if abs(codes[index] - codes[index - 1]) == 1023]
    start, stop = plan.power_window
    assert len([time for time in steps if start < time < stop]) == function_plan.POWER_STEPS


def test_function_plan_checks_the_table():
    plan = function_plan.build()
    ranks = function_plan.ranks()
    assert sorted(ranks) == list(range(1, 64)) and ranks != list(range(1, 64))
    codes = [code for _, code in plan.samples]
    assert 0 in codes and 1023 in codes
    # Both sides of several MSB carries
    assert {(15, 16), (255, 256), (511, 512), (767, 768), (1007, 1008)} <= set(zip(codes, codes[1:])) | set(zip(codes[1:], codes))
    # Samples fall before the next output change, on CLK rises
    assert all(time in plan.clk_rises for time, _ in plan.samples)


def test_expected_cells_follow_the_ranks():
    ranks = function_plan.ranks()
    cells = function_plan.expected_cells(16 * 5 + 3)
    assert cells[:63] == [rank <= 5 for rank in ranks]
    assert cells[63:] == [True, True, False, False]
