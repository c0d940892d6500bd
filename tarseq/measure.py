"""Measurements on the differential output, in the differential LSB of the same run."""

import argparse
import sys

import numpy as np

CODES = 1024
MSB_STEP = 16


class MeasureError(ValueError):
    pass


def _array(values, name, size=None):
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if data.ndim != 1 or data.size < 2:
        raise MeasureError(f"{name}: needs at least two values")
    if size is not None and data.size != size:
        raise MeasureError(f"{name}: {data.size} values, expected {size}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name}: not finite")
    return data


def differential_lsb(levels):
    """LSB of a transfer indexed by code: end-point span over the code count."""
    levels = _array(levels, "levels")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0:
        raise MeasureError("levels: zero span")
    return lsb


def inl_dnl(levels):
    """End-point INL and DNL of every code, in the LSB of the same transfer."""
    levels = _array(levels, "levels")
    lsb = differential_lsb(levels)
    codes = np.arange(levels.size)
    inl = (levels - levels[0] - codes * lsb) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def segmented_transfer(msb_levels, lsb_levels):
    """Whole transfer from the 64 MSB codes (16 k) and the 16 LSB codes (0..15).

    Level(16 k + l) = level(16 k) + level(l) - level(0), which holds while the
    output conductance of the cells is negligible; the quasi-static sweeps keep
    the output on its load, so the error of that superposition is of the order of
    the output-resistance term of the budget."""
    msb = _array(msb_levels, "msb_levels", CODES // MSB_STEP)
    lsb = _array(lsb_levels, "lsb_levels", MSB_STEP)
    if not np.isclose(msb[0], lsb[0], rtol=0, atol=1e-9 * max(np.abs(msb).max(), 1e-30)):
        raise MeasureError("msb_levels[0] and lsb_levels[0] must both be code 0")
    return (msb[:, None] + (lsb - lsb[0])[None, :]).ravel()


def inl_at(codes, levels):
    """End-point INL at chosen codes, which must include 0 and 1023."""
    codes = np.asarray(codes)
    levels = _array(levels, "levels", codes.size)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer) or np.any(np.diff(codes) <= 0):
        raise MeasureError("codes: not increasing integers")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasureError("codes: the end points 0 and 1023 are needed")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("levels: zero span")
    return (levels - levels[0]) / lsb - codes


def inl_difference(inl_a, inl_b):
    """Largest code-by-code difference of two INL curves over the same codes, and its index."""
    inl_a = _array(inl_a, "first INL")
    inl_b = _array(inl_b, "second INL", inl_a.size)
    difference = np.abs(inl_a - inl_b)
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst


def power_spectrum(samples):
    """Power of each bin of a real record, with its mean removed."""
    samples = _array(samples, "samples")
    return np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2


def sfdr(samples, cycles, bins_per_nyquist=None):
    """SFDR in dBc of a coherent record and the worst spur's bin.

    The tone sits in bin cycles. Spurs are searched from bin 1 to bins_per_nyquist
    (default: half the record), so a record sampled faster than the converter can be
    searched in the converter's first Nyquist zone only."""
    samples = _array(samples, "samples")
    count = samples.size
    if count & (count - 1):
        raise MeasureError("samples: the record length must be a power of two")
    top = count // 2 if bins_per_nyquist is None else int(bins_per_nyquist)
    if not 0 < cycles < top <= count // 2:
        raise MeasureError("cycles: the tone must lie inside the searched band")
    power = power_spectrum(samples)
    spurs = power[1:top + 1].copy()
    spurs[cycles - 1] = 0
    worst = int(np.argmax(spurs)) + 1
    if power[worst] <= 0:
        raise MeasureError("samples: no spur above numerical zero")
    return float(10 * np.log10(power[cycles] / power[worst])), worst


def full_scale(ioutp_code0, ioutp_code1023):
    """Full scale of one output: 1024/1023 of its span from code 0 to 1023."""
    return (ioutp_code1023 - ioutp_code0) * CODES / (CODES - 1)


def settling_time(times, values, edge, final, lsb, stop=None):
    """Last time after the edge, up to stop, at which the output is over LSB/2 from its final value."""
    times = _array(times, "times")
    values = _array(values, "values", times.size)
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times: not increasing")
    if not times[0] <= edge < times[-1]:
        raise MeasureError("edge: outside the record")
    if lsb == 0 or not np.isfinite(lsb):
        raise MeasureError("lsb: zero or not finite")
    if stop is None:
        stop = times[-1]
    if not edge < stop <= times[-1]:
        raise MeasureError("stop: outside the record or before the edge")
    band = abs(lsb) / 2
    after = (times >= edge) & (times <= stop)
    outside = np.abs(values[after] - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    window_t, window_v = times[after], values[after]
    if last + 1 >= window_t.size:
        raise MeasureError("the output never settles inside the record")
    # Interpolate the crossing into the band
    t0, t1 = window_t[last], window_t[last + 1]
    e0, e1 = abs(window_v[last] - final), abs(window_v[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return crossing - edge


def code_errors(codes, levels, zero_level, full_level, cells=None, expected_cells=None):
    """Codes whose settled level misses its ideal by over 1 LSB, or whose cells differ."""
    codes = np.asarray(codes, dtype=int)
    levels = _array(levels, "levels", codes.size)
    lsb = (full_level - zero_level) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("zero span")
    ideal = zero_level + codes * lsb
    wrong = np.abs(levels - ideal) > abs(lsb)
    if cells is not None:
        cells = np.asarray(cells, dtype=bool)
        expected = np.asarray(expected_cells, dtype=bool)
        if cells.shape != expected.shape or cells.shape[0] != codes.size:
            raise MeasureError("cell states: shape mismatch")
        wrong |= np.any(cells != expected, axis=1)
    return int(np.count_nonzero(wrong)), wrong


def read_columns(path, count):
    """Numeric columns of a whitespace table (ngspice wrdata), header lines refused."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric") from None
        if len(row) != count:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {count}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows).T


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarseq-measure", description="INL and DNL of a transfer")
    parser.add_argument("levels", help="file with the differential output of codes 0..N-1, one a line")
    args = parser.parse_args(argv)
    try:
        (levels,) = read_columns(args.levels, 1)
        inl, dnl = inl_dnl(levels)
    except MeasureError as error:
        print(f"tarseq-measure: {error}", file=sys.stderr)
        return 2
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
