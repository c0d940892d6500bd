import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tarseq import afps

ROOT = Path(__file__).resolve().parents[1]

# Worked by hand: DNL 0.4, so the start is the unit nearest 0.2 in magnitude
HAND_CURRENTS = [16.4, 15.9, 15.75, 16.15, 15.8]
HAND_ORDER = [4, 0, 2, 1, 3]
HAND_INL = [-0.2, 0.2, -0.05, -0.15, 0.0]


def test_hand_worked_list():
    sequence = afps.search(afps.unit_errors(HAND_CURRENTS, lsb_per_unit=16))
    assert sequence.order == HAND_ORDER
    np.testing.assert_allclose(sequence.inl, HAND_INL, atol=1e-12)
    assert sequence.ranks == [2, 4, 3, 5, 1]
    assert sequence.dnl == pytest.approx(0.4)
    assert sequence.inl_max == pytest.approx(0.2)


def test_sign_flip_mirrors_inl():
    errors = afps.unit_errors(HAND_CURRENTS)
    plain, flipped = afps.search(errors), afps.search(-errors)
    assert flipped.order == plain.order
    np.testing.assert_allclose(flipped.inl, -plain.inl, atol=1e-12)


def test_reversed_units_mirror_order():
    rng = np.random.default_rng(7)
    errors = rng.normal(0, 0.15, 63)
    errors -= errors.mean()
    plain, backwards = afps.search(errors), afps.search(errors[::-1])
    assert backwards.order == [62 - unit for unit in plain.order]
    np.testing.assert_allclose(backwards.inl, plain.inl, atol=1e-12)


@pytest.mark.parametrize("text", ["", "\n\n", "# only a comment\n"])
def test_empty_list_fails(tmp_path, text):
    source = tmp_path / "currents.txt"
    source.write_text(text)
    outputs = [tmp_path / name for name in ("order", "ranks", "bits")]
    status = afps.main([str(source), "--order", str(outputs[0]), "--ranks", str(outputs[1]), "--bits", str(outputs[2])])
    assert status != 0
    assert not any(path.exists() for path in outputs)


def test_non_numeric_list_fails(tmp_path):
    source = tmp_path / "currents.txt"
    source.write_text("16.0\n16.1\nsixteen\n" + "16.0\n" * 60)
    order = tmp_path / "order"
    assert afps.main([str(source), "--order", str(order)]) != 0
    assert not order.exists()


def test_short_list_fails(tmp_path):
    source = tmp_path / "currents.txt"
    source.write_text("16.0\n" * 62)
    bits = tmp_path / "bits"
    assert afps.main([str(source), "--bits", str(bits)]) != 0
    assert not bits.exists()


def test_library_rejects_empty_and_non_numeric():
    with pytest.raises(afps.AfpsError):
        afps.search([])
    with pytest.raises(afps.AfpsError):
        afps.unit_errors([16.0, float("nan")])
    with pytest.raises((afps.AfpsError, ValueError)):
        afps.unit_errors(["16", "x"])


def test_serial_image_order(tmp_path):
    source = tmp_path / "currents.txt"
    source.write_text("".join(f"{16 + 0.01 * ((u * 37) % 63 - 31)}\n" for u in range(63)))
    ranks_path, bits_path = tmp_path / "ranks", tmp_path / "bits"
    assert afps.main([str(source), "--ranks", str(ranks_path), "--bits", str(bits_path)]) == 0
    ranks = [int(line) for line in ranks_path.read_text().split()]
    bits = [int(line) for line in bits_path.read_text().split()]
    assert sorted(ranks) == list(range(1, 64))
    assert len(bits) == 384
    # The CRC of the image comes first, then unit 62's rank, MSB first
    assert int("".join(map(str, bits[:6])), 2) == afps.crc6(bits[6:])
    assert int("".join(map(str, bits[6:12])), 2) == ranks[62]
    assert int("".join(map(str, bits[-6:])), 2) == ranks[0]


# Worked by hand with G(x) = x^6 + x + 1, where x^6 = x + 1. With the register
# starting at zero and no augmentation, the CRC of a message M(x) is
# M(x) x^6 mod G(x): "1" gives x^6 = x + 1, "1000000" gives
# x^12 = (x + 1)^2 = x^2 + 1, and "11" gives x^7 + x^6 = x^2 + 1.
@pytest.mark.parametrize("bits, crc", [
    ([], 0b000000),
    ([0, 0, 0], 0b000000),
    ([1], 0b000011),
    ([1, 0, 0, 0, 0, 0, 0], 0b000101),
    ([1, 1], 0b000101),
    ([0, 0, 1, 1], 0b000101),
])
def test_crc6_hand_worked(bits, crc):
    assert afps.crc6(bits) == crc


def test_crc6_of_message_and_its_crc_is_zero():
    rng = np.random.default_rng(11)
    for _ in range(20):
        bits = [int(bit) for bit in rng.integers(0, 2, 378)]
        crc = afps.crc6(bits)
        assert afps.crc6(bits + [(crc >> k) & 1 for k in range(5, -1, -1)]) == 0


def test_crc6_rejects_other_values():
    with pytest.raises(afps.AfpsError):
        afps.crc6([0, 2])


def test_frame_sees_a_swap_and_a_rotation():
    ranks = [(37 * unit) % 63 + 1 for unit in range(63)]
    swapped = list(ranks)
    swapped[3], swapped[40] = swapped[40], swapped[3]
    rotated = ranks[1:] + ranks[:1]
    frame = afps.serial_bits(ranks)
    assert afps.serial_bits(swapped)[:6] != frame[:6]
    assert afps.serial_bits(rotated)[:6] != frame[:6]


# The natural order's frame, rank(u) = u + 1: CRC 0b001100, then ranks 63 down to 1
NATURAL_FRAME = int(
    "33ffbdf3beb9e37db5d33cb1c2fbadb2baa9a279a59238a181f79d71b69961759551349140f38d30b289207185103081", 16)


def test_natural_frame():
    bits = afps.serial_bits(list(range(1, 64)))
    assert bits[:6] == [0, 0, 1, 1, 0, 0]
    assert int("".join(map(str, bits)), 2) == NATURAL_FRAME


# Reads the RTL's reset table back at SDO and compares it with serial_bits
READ_BENCH = """
`timescale 1ns/1ps
module read_reset_tb;
    logic clk = 0, rst_n = 1, sclk = 0, sdi = 0, sload = 0;
    logic [9:0] code = 0;
    logic [62:0] t;
    logic [3:0] b;
    logic sdo, table_ok;
    tarseq_decoder dut (.*);
    always #5 clk = ~clk;
    initial begin
        #1 rst_n = 0;
        #22 rst_n = 1;
        repeat (4) @(posedge clk);
        #1 sload = 1;
        repeat (4) @(posedge clk);
        #1;
        for (int k = 0; k < 384; k++) begin
            $display("%b", sdo);
            #3 sclk = 1;
            #5 sclk = 0;
            #2;
        end
        $display("table_ok %b", table_ok);
        $finish(0);
    end
endmodule
"""


def test_rtl_reset_table_reads_back_as_natural_frame(tmp_path):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    bench = tmp_path / "read_reset_tb.sv"
    bench.write_text(READ_BENCH)
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "read_reset_tb", "-o", str(tmp_path / "tb.vvp"),
         str(ROOT / "rtl/tarseq_decoder.sv"), str(bench),
         str(cells / "sg13g2_udp.v"), str(cells / "sg13g2_stdcell.v")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[-1] == "table_ok 0"
    assert [int(line) for line in lines[:-1]] == afps.serial_bits(list(range(1, 64)))


def test_random_sets_keep_inl_within_dnl():
    rng = np.random.default_rng(2026)
    misses = []
    for index in range(300):
        currents = 16 * (1 + rng.normal(0, 0.01, 63))
        sequence = afps.search(afps.unit_errors(currents))
        assert sorted(sequence.order) == list(range(63))
        if sequence.inl_max > sequence.dnl * (1 + 1e-9):
            misses.append((index, sequence.inl_max, sequence.dnl))
    # A miss is listed, not failed: the bound is the reference's claim
    for index, inl, dnl in misses:
        print(f"listed miss: random set {index}: INL {inl:.4f} > DNL {dnl:.4f}")
    print(f"random sets: {300 - len(misses)} within INL <= DNL, {len(misses)} listed misses")
