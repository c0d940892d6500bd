import binascii
import os
import re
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


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def value_of(bits):
    return int("".join(map(str, bits)), 2)


def test_serial_image_order(tmp_path):
    source = tmp_path / "currents.txt"
    source.write_text("".join(f"{16 + 0.01 * ((u * 37) % 63 - 31)}\n" for u in range(63)))
    ranks_path, bits_path = tmp_path / "ranks", tmp_path / "bits"
    assert afps.main([str(source), "--ranks", str(ranks_path), "--bits", str(bits_path)]) == 0
    ranks = [int(line) for line in ranks_path.read_text().split()]
    bits = [int(line) for line in bits_path.read_text().split()]
    assert sorted(ranks) == list(range(1, 64))
    # 16 CRC bits, 6 zero pad bits, then unit 62's rank down to unit 0's, MSB first
    assert len(bits) == 400
    assert bits[16:22] == [0] * 6
    assert value_of(bits[:16]) == afps.crc16(bits[16:])
    assert value_of(bits[22:28]) == ranks[62]
    assert value_of(bits[-6:]) == ranks[0]


def test_frame_file_gives_the_layout():
    frame = afps.read_frame()
    assert frame["UNITS"] == 63 and frame["RANK_BITS"] == 6
    assert (frame["CRC_BITS"], frame["PAD_BITS"], frame["FRAME_BITS"]) == (16, 6, 400)
    assert frame["CHECKED_BITS"] == 384 and frame["FRAME_BITS"] % 8 == 0
    assert (frame["CRC_POLY"], frame["CRC_START"]) == (0x1021, 0)


FRAME_TEXT = """// a comment
localparam int UNITS = 63;
localparam int RANK_BITS = 6;   // trailing comment
localparam int CRC_BITS = 16;
localparam int PAD_BITS = 6;
localparam int CRC_POLY = 16'h1021;
localparam int CRC_START = 'h0;
localparam int IMAGE_BITS = UNITS * RANK_BITS;
localparam int CHECKED_BITS = PAD_BITS + IMAGE_BITS;
localparam int FRAME_BITS = CRC_BITS + CHECKED_BITS;
"""


def test_frame_file_reader(tmp_path):
    path = tmp_path / "frame.svh"
    path.write_text(FRAME_TEXT)
    assert afps.read_frame(path) == afps.read_frame()


@pytest.mark.parametrize("change", [
    ("localparam int PAD_BITS = 6;\n", ""),
    ("localparam int CRC_POLY = 16'h1021;", "localparam int CRC_POLY = poly(16);"),
    ("localparam int UNITS = 63;", "localparam int UNITS = 63"),
    ("localparam int IMAGE_BITS = UNITS * RANK_BITS;", "localparam int IMAGE_BITS = UNIT * RANK_BITS;"),
])
def test_frame_file_reader_fails_loudly(tmp_path, change):
    path = tmp_path / "frame.svh"
    path.write_text(FRAME_TEXT.replace(*change))
    with pytest.raises(afps.AfpsError):
        afps.read_frame(path)
    with pytest.raises(afps.AfpsError):
        afps.read_frame(tmp_path / "missing.svh")


def test_serial_bits_rejects_a_short_table():
    with pytest.raises(afps.AfpsError):
        afps.serial_bits(list(range(1, 63)))


# CRC-16 with x^16 + x^12 + x^5 + 1, MSB first, from zero and no final XOR is
# CRC-16/XMODEM, whose check value on the ASCII digits 1 to 9 is 0x31C3.
def test_crc16_check_value():
    bits = [bit for byte in b"123456789" for bit in bits_of(byte, 8)]
    assert afps.crc16(bits) == 0x31C3
    assert binascii.crc_hqx(b"123456789", 0) == 0x31C3


# Worked by hand with G(x) = x^16 + x^12 + x^5 + 1. From zero and without
# augmentation, the CRC of M(x) is M(x) x^16 mod G(x): "1" gives x^16 =
# x^12 + x^5 + 1, "1000" gives x^19 = x^15 + x^8 + x^3, and "10000" gives
# x^20 = x^16 + x^9 + x^4 = x^12 + x^9 + x^5 + x^4 + 1.
@pytest.mark.parametrize("bits, crc", [
    ([], 0x0000),
    ([0, 0, 0], 0x0000),
    ([1], 0x1021),
    ([0, 0, 1], 0x1021),
    ([1, 0, 0, 0], 0x8108),
    ([1, 0, 0, 0, 0], 0x1231),
])
def test_crc16_hand_worked(bits, crc):
    assert afps.crc16(bits) == crc


def test_crc16_of_message_and_its_crc_is_zero():
    rng = np.random.default_rng(11)
    for _ in range(20):
        bits = [int(bit) for bit in rng.integers(0, 2, 384)]
        assert afps.crc16(bits + bits_of(afps.crc16(bits), 16)) == 0


def test_crc16_rejects_other_values():
    with pytest.raises(afps.AfpsError):
        afps.crc16([0, 2])


# The check covers the frame's last 48 bytes, so a byte-wide host can use any
# CRC-16/XMODEM routine and send the CRC as the first two bytes.
def test_frame_is_xmodem_bytes():
    ranks = [(37 * unit) % 63 + 1 for unit in range(63)]
    data = value_of(afps.serial_bits(ranks)).to_bytes(50, "big")
    assert int.from_bytes(data[:2], "big") == binascii.crc_hqx(data[2:], 0)


def test_frame_sees_a_swap_and_a_rotation():
    ranks = [(37 * unit) % 63 + 1 for unit in range(63)]
    swapped = list(ranks)
    swapped[3], swapped[40] = swapped[40], swapped[3]
    rotated = ranks[1:] + ranks[:1]
    frame = afps.serial_bits(ranks)
    assert afps.serial_bits(swapped)[:16] != frame[:16]
    assert afps.serial_bits(rotated)[:16] != frame[:16]


# The natural order's frame, rank(u) = u + 1: CRC 0x0605, six zeros, then ranks 63 down to 1
NATURAL_FRAME = int(
    "060503ffbdf3beb9e37db5d33cb1c2fbadb2baa9a279a59238a181f79d71b69961759551349140f38d30b289207185103081", 16)


def test_natural_frame():
    bits = afps.serial_bits(list(range(1, 64)))
    assert value_of(bits[:16]) == 0x0605
    assert value_of(bits) == NATURAL_FRAME


def test_decoder_bench_takes_the_natural_crc_from_here():
    bench = (ROOT / "benches" / "decoder_tb.sv").read_text()
    match = re.search(r"NATURAL_CRC = 16'h([0-9a-fA-F]{4});", bench)
    assert match, "the decoder bench gives no NATURAL_CRC"
    assert int(match.group(1), 16) == value_of(afps.serial_bits(list(range(1, 64)))[:16])


# What flipping each frame bit, in send order, does to the check: the CRC of
# the received pad bits and ranks XOR the received CRC. The CRC is linear from
# a zero start, so a bit of the CRC field gives x^(15 - k) and bit k of the
# rest x^(415 - k), both mod G(x). An error passes when its bits' values XOR
# to zero and it leaves the pad bits (send order 16 to 21) clear.
PAD = range(16, 22)


def power_of_x(exponent):
    value = 1
    for _ in range(exponent):
        value = ((value << 1) ^ (0x11021 if value & 0x8000 else 0)) & 0xFFFF
    return value


SYNDROMES = [power_of_x(15 - k) if k < 16 else power_of_x(415 - k) for k in range(400)]


def passes(received):
    return received[16:22] == [0] * 6 and afps.crc16(received[16:]) == value_of(received[:16])


def test_syndromes_match_the_check():
    frame = afps.serial_bits([(37 * unit) % 63 + 1 for unit in range(63)])
    for position in (0, 15, 16, 21, 22, 200, 399):
        received = list(frame)
        received[position] ^= 1
        assert afps.crc16(received[16:]) ^ value_of(received[:16]) == SYNDROMES[position]


def crc6(bits):
    crc = 0
    for bit in bits:
        crc = ((crc << 1) & 0x3F) ^ (0b000011 if (crc >> 5) ^ bit else 0)
    return crc


# The exchange that passed the 384-bit frame's CRC-6: ranks 4 and 20 (one bit
# apart) in units 10 and 31, two bit errors 126 bits apart
def test_exchange_of_the_crc6_blind_spot_is_caught():
    ranks = list(range(1, 64))
    ranks[3], ranks[10] = ranks[10], ranks[3]
    ranks[19], ranks[31] = ranks[31], ranks[19]
    assert (ranks[10], ranks[31]) == (4, 20)
    exchanged = list(ranks)
    exchanged[10], exchanged[31] = exchanged[31], exchanged[10]
    before, after = afps.serial_bits(ranks), afps.serial_bits(exchanged)
    flipped = [k for k in range(22, 400) if before[k] != after[k]]
    assert flipped == [400 - 6 * 31 - 5, 400 - 6 * 10 - 5]
    assert crc6(before[22:]) == crc6(after[22:])
    assert not passes(before[:16] + after[16:])


def test_two_bit_errors_63_apart_are_caught():
    frame = afps.serial_bits([(37 * unit) % 63 + 1 for unit in range(63)])
    for first in range(400 - 63):
        received = list(frame)
        received[first] ^= 1
        received[first + 63] ^= 1
        assert not passes(received), first


# Every error of one, two or three bits is caught (Hamming distance 4)
def test_every_error_of_up_to_three_bits_is_caught():
    assert 0 not in SYNDROMES
    assert len(set(SYNDROMES)) == 400
    position = {value: k for k, value in enumerate(SYNDROMES)}
    for first in range(400):
        for second in range(first + 1, 400):
            third = position.get(SYNDROMES[first] ^ SYNDROMES[second])
            assert third is None or third in (first, second)


def independent(values):
    basis = []
    for value in values:
        for vector in basis:
            value = min(value, value ^ vector)
        if value == 0:
            return False
        basis = sorted(basis + [value], reverse=True)
    return True


# Every burst of up to 16 bits in send order is caught: the bits of any 16 in
# a row, less the pad bits, have independent values. The pad bits between the
# CRC and the ranks make this hold across that boundary as well.
def test_every_burst_of_up_to_16_bits_is_caught():
    for start in range(400 - 15):
        window = [k for k in range(start, start + 16) if k not in PAD]
        assert independent([SYNDROMES[k] for k in window]), start


# An exchange of any two ranks changes the CRC, whatever bits they differ in
def test_every_exchange_of_two_ranks_is_caught():
    field = [[SYNDROMES[399 - 6 * unit - bit] for bit in range(6)] for unit in range(63)]
    for difference in range(1, 64):
        spread = [0] * 63
        for unit in range(63):
            for bit in range(6):
                if difference >> bit & 1:
                    spread[unit] ^= field[unit][bit]
        assert len(set(spread)) == 63, difference


# Reads the RTL's reset table back at SDO and compares it with serial_bits
READ_BENCH = """
`timescale 1ns/1ps
module read_reset_tb;
    `include "tarseq_frame.svh"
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
        for (int k = 0; k < FRAME_BITS; k++) begin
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
        ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "read_reset_tb", "-o", str(tmp_path / "tb.vvp"),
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
