"""Linearity command bench: the 27 C trim, AFPS, then the natural and programmed transfers
at the corner, all from DC points of one deck.

Each die is measured on itself at test, so the trim keeps the corner's process and the
sample's mismatch and changes only the temperature and supplies. The decoder takes the
table through its serial port in Icarus, reads it back, and gives its T and B outputs at
each code of the programmed sweep, which the deck then applies as DC points. The natural
order's MSB levels are the sums of the units' currents metered at the corner, and its
LSB steps are the programmed sweep's.
"""

import os
import subprocess
import sys

import numpy as np

from tarseq import afps, benchrun, measure, model_blocks, rawfile
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
UNITS = 63
LSB_BITS = 4
TRIM = {"temp": 27, "vdd": 3.3}
SENTINEL_TOLERANCE = 5e-5   # of the unit current; the same die repeats within 1e-5, another differs by about 1 %
STATES_BUILD = ROOT / "build" / "model" / "decoder_states.vvp"

# The natural order of the 27 C trim, and the programmed order down from full scale and
# the LSB codes, so that each point switches one unit or a few LSB cells
NATURAL = [16 * step for step in range(UNITS + 1)]
PROGRAMMED = [16 * step for step in range(UNITS, -1, -1)] + list(range(1, 16))


def natural_states(code):
    """Cells on at a code in the natural order: unit u from code 16 (u + 1), LSB cell b on bit b."""
    return list(model_blocks.code_cells(code, range(1, UNITS + 1)))


def decoder_states(folder, ranks, codes, minutes=5):
    """The decoder's cell states at each code after the table is loaded and read back, from Icarus."""
    if not STATES_BUILD.exists():
        raise BenchError(f"{STATES_BUILD} is missing (make all)")
    (folder / "serial_bits.txt").write_text("".join(f"{bit}\n" for bit in afps.serial_bits(ranks)))
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    log = folder / "decoder_states.log"
    with open(log, "w") as handle:
        status = subprocess.run(["vvp", "-n", str(STATES_BUILD), "+serial_bits=serial_bits.txt", "+codes=codes.txt"],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "FATAL" in text or "error" in text.lower() or "read_back" not in text:
        raise BenchError(f"decoder states: the decoder run failed, see {log}")
    return parse_states(text, codes)


def parse_states(text, codes):
    """Cell states by code from the lines 'state CODE T B TABLE_OK' (T and B MSB first)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "state":
            continue
        if len(words) != 5 or len(words[2]) != UNITS or len(words[3]) != LSB_BITS or words[4] != "1" \
                or not set(words[2] + words[3]) <= {"0", "1"}:
            raise BenchError(f"decoder states: unparsed or unloaded line: {line}")
        units = [bit == "1" for bit in reversed(words[2])]
        bits = [bit == "1" for bit in reversed(words[3])]
        found.append((int(words[1]), units + bits))
    if [code for code, _ in found] != list(codes):
        raise BenchError("decoder states: the decoder did not give every code once, in order")
    return np.array([states for _, states in found], dtype=bool)


def point_sources(states, held):
    """Gate sources of every cell and the output holds, set by the sweep index v(index)."""
    lines = model_blocks.gate_sources(states)
    hold = model_blocks.index_condition(held)
    for output in ("outp", "outn"):
        lines.append(benchrun.wrap(f"bh{output} {output} hold i = v({output}, hold) * (({hold}) ? "
                                   f"{model_blocks.HELD_S:g} : {model_blocks.OPEN_S:g})"))
    return "\n".join(lines)


def deck(title, header, netlist, states, held, control):
    """The metered steering core on its loads, every cell's gates and the holds set by v(index)."""
    # The 1 Tohm shunts give PSP's internal nodes a DC path. Without them some points
    # fell back to gmin stepping and the levels moved by up to 100 nA between runs.
    return f"""{title}
.include {header}
.option rshunt=1e12 reltol={model_blocks.RELTOL:g}
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
vavdd avdd 0 {{vdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2
vindex index 0 {len(states) - 1}
vhold hold 0 {{vdd - {model_blocks.HOLD_DROP}}}
{point_sources(states, held)}
{benchrun.metered_steering(UNITS)}
xload outp_l outn_l avdd 0 tarseq_load
vmp outp_l outp 0
vmn outn_l outn 0
.control
set num_threads=1
set filetype=binary
{control}
rusage all
.endc
.end
"""


def unit_control(points, temp, vdd):
    """The natural order on the loads at the 27 C trim, then every unit current at the
    corner with all units on OUTP."""
    meters = benchrun.wrap("write units.raw " + model_blocks.meter_vectors())
    return f"""* trim measurement at 27 C and nominal supplies
option temp={TRIM['temp']}
alter vavdd dc={TRIM['vdd']}
dc vindex 0 {points - 1} 1
write trim.raw i(vmp) i(vmn)

* unit currents at the corner
option temp={temp}
alter vavdd dc={vdd}
alter vindex dc={points - 1}
op
{meters}"""


def sweep_control(points):
    return f"dc vindex 0 {points - 1} 1\nwrite sweep.raw i(vmp) i(vmn)"


def held_then_free(states):
    """Every state twice, first with the outputs held and then on their loads.

    With the outputs free, a cell's gates swinging by the whole supply also swing the
    outputs by volts in Newton's first steps, and several points a sweep fell back to
    gmin stepping. Held, the switch converges in a few steps, and the release after it
    is a smooth change."""
    return np.repeat(states, 2, axis=0), np.tile([True, False], len(states))


def output(raw):
    return raw["i(vmp)"] - raw["i(vmn)"]


def transfer(found):
    msb = [found[16 * step] for step in range(64)]
    low = [found[code] for code in range(16)]
    return measure.segmented_transfer(msb, low)


def dnl_parts(dnl, trim_units, corner_units, order):
    """The worst DNL step split into the switched unit's own error and the rest.

    At an MSB carry the step is the new unit less the 15 LSB steps it replaces. The
    unit's error against the mean unit is given at the corner and at the 27 C trim, and
    the rest of the step is the LSB array's error at the carry, in LSB."""
    dnl, trim_units, corner_units = (np.asarray(values, dtype=float) for values in (dnl, trim_units, corner_units))
    if not all(np.all(np.isfinite(values)) for values in (dnl, trim_units, corner_units)):
        raise measure.MeasureError("DNL parts: values not finite")
    if sorted(order) != list(range(corner_units.size)) or trim_units.size != corner_units.size:
        raise measure.MeasureError("DNL parts: the order is not a permutation of the units")
    step = int(np.argmax(np.abs(dnl)))
    parts = {"dnl_worst_code": step + 1}
    if (step + 1) % 16:
        return parts
    unit = order[(step + 1) // 16 - 1]
    corner_error = 16 * (corner_units[unit] / np.mean(corner_units) - 1)
    trim_error = 16 * (trim_units[unit] / np.mean(trim_units) - 1)
    parts.update({
        "dnl_worst_unit": unit,
        "dnl_unit_corner_lsb": corner_error,
        "dnl_unit_trim_lsb": trim_error,
        "dnl_unit_drift_lsb": corner_error - trim_error,
        "dnl_carry_rest_lsb": dnl[step] - corner_error,
    })
    return parts


def write_curves(path, inl_natural, dnl_natural, inl, dnl):
    """INL and DNL by code, before and after programming; a code's DNL is its step from the code below."""
    codes = np.arange(inl.size)
    dnl_natural, dnl = (np.concatenate([[0.0], values]) for values in (dnl_natural, dnl))
    np.savetxt(path, np.column_stack([codes, inl_natural, dnl_natural, inl, dnl]), delimiter=",",
               header="code,inl_natural_lsb,dnl_natural_lsb,inl_lsb,dnl_lsb", comments="",
               fmt=["%d", "%.5f", "%.5f", "%.5f", "%.5f"])


def main():
    try:
        folder, header, netlist = benchrun.context()
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])

        # The trim run gives the AFPS order, which the programmed states need, so the
        # unit currents and the sweeps are two runs of one deck.
        natural = np.array([natural_states(code) for code in NATURAL])
        points, held = held_then_free(natural)
        found = benchrun.simulate(folder, "units", deck("linearity trim and unit currents", header, netlist, points,
                                                        held, unit_control(len(points), temp, vdd)),
                                  minutes=10, plots=("trim", "units"))
        trim_levels = output(found["trim"])
        if trim_levels.size != len(points):
            raise BenchError("the trim sweep is incomplete")
        trim = np.diff(trim_levels[~held])
        corner_units = model_blocks.unit_currents(found["units"])
        sequence = afps.search(afps.unit_errors(trim))
        (folder / "ranks.txt").write_text("".join(f"{rank}\n" for rank in sequence.ranks))

        programmed = decoder_states(folder, sequence.ranks, PROGRAMMED)
        points, held = held_then_free(programmed)
        raw = benchrun.simulate(folder, "sweep", deck("linearity sweep", header, netlist, points, held,
                                                      sweep_control(len(points))), minutes=20)
        levels = output(raw)
        if levels.size != len(points):
            raise BenchError("the sweep is incomplete")
        found = dict(zip(PROGRAMMED, levels[~held]))

        # Below code 16 no unit is on, so the natural LSB steps are the programmed ones.
        # A unit moves its current from OUTN to OUTP, so it steps the differential output
        # by twice its metered current. The meters hold the outputs at one level, which
        # leaves out the output resistance's share of a step (about 3e-4 LSB of INL).
        if any(list(programmed[PROGRAMMED.index(code)]) != natural_states(code) for code in range(16)):
            raise BenchError("the decoder turns a unit on below code 16")
        natural_levels = found[0] + np.concatenate([[0.0], np.cumsum(2 * corner_units)])
        natural_lsb = [found[code] for code in range(16)]
        inl_natural, dnl_natural = measure.inl_dnl(measure.segmented_transfer(natural_levels, natural_lsb))
        inl, dnl = measure.inl_dnl(transfer(found))
        parts = dnl_parts(dnl, trim, 2 * corner_units, sequence.order)
        write_curves(folder / "curves.csv", inl_natural, dnl_natural, inl, dnl)

        # The rank-1 unit alone is on at code 16: its step in the programmed sweep and
        # twice its metered current at the corner, from the deck's other run
        first = sequence.order[0]
        sentinel_corner = found[16] - found[0]
        sentinel_metered = 2 * corner_units[first]
        if abs(sentinel_corner / sentinel_metered - 1) > SENTINEL_TOLERANCE:
            raise BenchError(f"unit {first} carries {sentinel_metered * 1e6:.4f} uA in the metered unit run and "
                             f"{sentinel_corner * 1e6:.4f} uA in the programmed sweep")
    except (KeyError, ValueError, BenchError, afps.AfpsError, measure.MeasureError, rawfile.RawError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2

    benchrun.report({
        "inl_lsb": f"{np.max(np.abs(inl)):.4f}",
        "dnl_lsb": f"{np.max(np.abs(dnl)):.4f}",
        "inl_natural_lsb": f"{np.max(np.abs(inl_natural)):.4f}",
        "trim_unit_dnl_lsb": f"{sequence.dnl:.4f}",
        "trim_predicted_msb_inl_lsb": f"{sequence.inl_max:.4f}",
        "sentinel_corner_ua": f"{sentinel_corner * 1e6:.5f}",
        "sentinel_metered_ua": f"{sentinel_metered * 1e6:.5f}",
        "table_ok": 1,
        **{name: f"{value:.4f}" if isinstance(value, float) else value for name, value in parts.items()},
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
