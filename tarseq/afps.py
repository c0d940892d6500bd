"""After-fabrication programmable switching (AFPS) of the MSB units.

We follow the greedy search of Zeng and Chen, "New Sequence Switching and Layout
Technique for High-Speed High-Accuracy Current-Steering DACs", Section II. The
start rule is made sign-symmetric (the unit whose error magnitude is nearest to
DNL/2, on either side), so a sign-flipped error set gives the same order and a
mirrored INL.
"""

import argparse
import ast
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class AfpsError(ValueError):
    pass


@dataclass
class Sequence:
    order: list          # unit index switched at each step
    errors: np.ndarray   # unit errors in LSB, by unit index
    inl: np.ndarray      # running INL after each step, in LSB

    @property
    def ranks(self):
        ranks = [0] * len(self.order)
        for step, unit in enumerate(self.order):
            ranks[unit] = step + 1
        return ranks

    @property
    def dnl(self):
        return float(np.max(np.abs(self.errors)))

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))


def unit_errors(currents, lsb_per_unit=16):
    values = np.asarray(currents, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise AfpsError("no unit currents given")
    if not np.all(np.isfinite(values)):
        raise AfpsError("unit currents must be finite numbers")
    mean = values.mean()
    if mean <= 0:
        raise AfpsError("the mean unit current must be positive")
    return (values - mean) / (mean / lsb_per_unit)


def search(errors):
    """Greedy AFPS order for unit errors given in LSB."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise AfpsError("no unit errors given")
    if not np.all(np.isfinite(errors)):
        raise AfpsError("unit errors must be finite numbers")

    scale = max(float(np.max(np.abs(errors))), 1e-300)
    tolerance = 1e-9 * scale
    half = 0.5 * float(np.max(np.abs(errors)))
    negative = [u for u in range(errors.size) if errors[u] < -tolerance]
    positive = [u for u in range(errors.size) if errors[u] > tolerance]
    zero = [u for u in range(errors.size) if abs(errors[u]) <= tolerance]

    def nearest_half(candidates):
        return min(candidates, key=lambda u: (abs(abs(errors[u]) - half), u))

    def smallest(candidates):
        return min(candidates, key=lambda u: (abs(errors[u]), u))

    def largest(candidates):
        return min(candidates, key=lambda u: (-abs(errors[u]), u))

    order, inl, running = [], [], 0.0
    while negative or positive:
        if abs(running) <= tolerance:
            pick = nearest_half(negative + positive)
        else:
            # Toward zero: the side opposite to the running INL
            toward, away = (positive, negative) if running < 0 else (negative, positive)
            if not toward:
                pick = smallest(away)
            elif not away:
                pick = largest(toward)
            else:
                small, large = smallest(away), largest(toward)
                if abs(running + errors[small]) <= half + tolerance:
                    pick = small
                elif abs(running + errors[small]) > abs(running + errors[large]):
                    pick = large
                else:
                    pick = small
        (negative if errors[pick] < 0 else positive).remove(pick)
        running += errors[pick]
        order.append(pick)
        inl.append(running)

    for unit in zero:
        running += errors[unit]
        order.append(unit)
        inl.append(running)
    return Sequence(order=order, errors=errors, inl=np.array(inl))


def read_frame(path=None):
    """Lengths and CRC of the serial frame, from the localparams of the RTL's frame file."""
    path = Path(path) if path else FRAME_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise AfpsError(f"cannot read the frame file {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("//", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"localparam\s+int\s+(\w+)\s*=\s*([^;]+);", line)
        if not match:
            raise AfpsError(f"{path}:{number}: not a localparam line: {line!r}")
        name, expression = match.groups()
        try:
            values[name] = _evaluate(expression, values)
        except (SyntaxError, ValueError) as error:
            raise AfpsError(f"{path}:{number}: cannot evaluate {expression!r}: {error}") from None

    missing = [name for name in FRAME_NAMES if name not in values]
    if missing:
        raise AfpsError(f"{path}: no localparam {', '.join(missing)}")
    return {name: values[name] for name in FRAME_NAMES}


def _evaluate(expression, known):
    # Sized or unsized SystemVerilog literals such as 'h1021 or 16'h1021
    def literal(match):
        base = {"h": 16, "d": 10, "b": 2, "o": 8}[match.group(2).lower()]
        return str(int(match.group(3).replace("_", ""), base))

    text = re.sub(r"(\d*)'([hdbo])([0-9a-fA-F_]+)", literal, expression.strip())

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) is int:
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise ValueError(f"{node.id} is not defined above")
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in (ast.Add, ast.Sub, ast.Mult):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}[type(node.op)]
        raise ValueError("only integers, names, +, - and * are read")

    return value(ast.parse(text, mode="eval").body)


FRAME_FILE = Path(__file__).resolve().parents[1] / "rtl" / "tarseq_frame.svh"
FRAME_NAMES = ("UNITS", "RANK_BITS", "CRC_BITS", "PAD_BITS", "CRC_POLY", "CRC_START",
               "IMAGE_BITS", "CHECKED_BITS", "FRAME_BITS")
FRAME = read_frame()

UNITS = FRAME["UNITS"]
RANK_BITS = FRAME["RANK_BITS"]
CRC_BITS = FRAME["CRC_BITS"]
PAD_BITS = FRAME["PAD_BITS"]
FRAME_BITS = FRAME["FRAME_BITS"]


def crc16(bits, start=None):
    """CRC of a bit sequence fed MSB first, with the frame's polynomial and start, no final XOR."""
    crc = FRAME["CRC_START"] if start is None else start
    mask = 2 ** CRC_BITS - 1
    for bit in bits:
        if bit not in (0, 1):
            raise AfpsError(f"bit {bit!r} is not 0 or 1")
        feedback = (crc >> (CRC_BITS - 1)) ^ bit
        crc = ((crc << 1) & mask) ^ (FRAME["CRC_POLY"] if feedback else 0)
    return crc


def serial_bits(ranks):
    """The frame in send order: the CRC, the zero pad bits, then the ranks of unit 62
    down to unit 0, each field MSB first. The CRC covers the pad bits and the ranks."""
    if len(ranks) != UNITS:
        raise AfpsError(f"{len(ranks)} ranks given, the frame holds {UNITS}")
    checked = [0] * PAD_BITS
    for rank in reversed(ranks):
        if not 1 <= rank < 2 ** RANK_BITS:
            raise AfpsError(f"rank {rank} does not fit the serial image")
        checked.extend((rank >> bit) & 1 for bit in range(RANK_BITS - 1, -1, -1))
    crc = crc16(checked)
    bits = [(crc >> bit) & 1 for bit in range(CRC_BITS - 1, -1, -1)] + checked
    if len(bits) != FRAME_BITS:
        raise AfpsError(f"the frame came to {len(bits)} bits, the frame file gives {FRAME_BITS}")
    return bits


def read_currents(path, count=UNITS):
    try:
        text = open(path).read() if path != "-" else sys.stdin.read()
    except OSError as error:
        raise AfpsError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            values.append(float(line.split()[-1]))
        except ValueError:
            raise AfpsError(f"{path}:{number}: not a number: {line!r}") from None
    if not values:
        raise AfpsError(f"{path}: no unit currents")
    if len(values) != count:
        raise AfpsError(f"{path}: {len(values)} unit currents, expected {count}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarseq-afps", description="AFPS switching order from measured unit currents")
    parser.add_argument("currents", help="file with one unit current a line, unit 0 first ('-' for stdin)")
    parser.add_argument("--units", type=int, default=UNITS)
    parser.add_argument("--order", help="write the switching order here, one unit a line")
    parser.add_argument("--ranks", help="write the rank image here, rank of unit u on line u")
    parser.add_argument("--bits", help="write the serial frame here, one bit a line in send order")
    args = parser.parse_args(argv)

    try:
        sequence = search(unit_errors(read_currents(args.currents, args.units)))
        bits = serial_bits(sequence.ranks) if args.bits else None
    except AfpsError as error:
        print(f"tarseq-afps: {error}", file=sys.stderr)
        return 2

    outputs = {args.order: sequence.order, args.ranks: sequence.ranks, args.bits: bits}
    for path, values in outputs.items():
        if path:
            with open(path, "w") as handle:
                handle.write("".join(f"{value}\n" for value in values))
    print(f"unit_dnl_lsb = {sequence.dnl:.4f}")
    print(f"msb_inl_lsb = {sequence.inl_max:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
