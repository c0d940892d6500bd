"""Linearity command bench: static sweeps as DC points, AFPS, then the programmed order at the corner.

Each die is measured on itself at test, so the 27 C sweep keeps the corner's process
and the sample's mismatch and changes only the temperature and supplies. The static
deck sweeps the natural order at 27 C and again at the corner as DC points, as a tester
measures static currents. The corner deck loads the table through the serial port and
sweeps the programmed order in a transient. Both decks expand the same devices in the
same order, and the rank-1 unit's current, read in both at the corner, shows that they
drew the same die.
"""

import os
import subprocess
import sys

import numpy as np

from tarseq import afps, benchrun, measure, rawfile
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
UNITS = 63
PERIOD = 200.0          # ns per code, quasi-static
SCLK_PERIOD = 2.0       # ns, digital only
LOAD_CYCLES = 14
LOAD_PERIOD = 20.0      # ns
AVERAGE = 5.0           # ns averaged at the end of each code
DRIVER_OHM = 2000       # static output resistance of a driver
TRIM = {"temp": 27, "vdd": 3.3}
SENTINEL_TOLERANCE = 5e-5   # of the unit current; the same die repeats within 1e-5, another differs by about 1 %

SWEEP = [16 * step for step in range(64)] + list(range(1, 16))


PINS = ["clk", "rst_n", "sclk", "sdi", "sload"] + [f"code{bit}" for bit in range(10)]


class Stimulus:
    """Digital vectors of the decoder's inputs, built phase by phase."""

    def __init__(self):
        self.time = 0.0
        self.events = {0.0: {pin: 0 for pin in PINS}}
        self.samples = []

    def set(self, name, bit, at):
        self.events.setdefault(round(at, 4), {})[name] = bit

    def clock(self, cycles=1, period=PERIOD):
        for _ in range(cycles):
            self.set("clk", 1, self.time)
            self.set("clk", 0, self.time + period / 2)
            self.time += period

    # Reset and load leave every cell off, so their cycles are short
    def reset(self):
        self.time = 5.0
        self.clock(2, LOAD_PERIOD)
        self.set("rst_n", 1, self.time - LOAD_PERIOD / 4)
        self.clock(2, LOAD_PERIOD)

    def code(self, value):
        for bit in range(10):
            self.set(f"code{bit}", value >> bit & 1, self.time - PERIOD / 4)

    def sweep(self):
        # Code registered at rise n, T on the falling edge, sampled just before rise n+1
        for value in SWEEP:
            self.code(value)
            self.clock()
            self.samples.append((value, self.time - AVERAGE - 1.0, self.time - 1.0))

    def load(self, bits):
        start = self.time + 5.0
        for index, bit in enumerate(bits):
            at = start + index * SCLK_PERIOD
            self.set("sdi", bit, at)
            self.set("sclk", 1, at + SCLK_PERIOD / 4)
            self.set("sclk", 0, at + 3 * SCLK_PERIOD / 4)
        self.time = start + len(bits) * SCLK_PERIOD + 10.0
        self.set("sload", 1, self.time)
        self.time += 10.0
        self.clock(LOAD_CYCLES, LOAD_PERIOD)

    def vectors(self):
        return benchrun.vector_text(self.events, PINS)


def _steering():
    return "\n".join([
        benchrun.steering_instance(UNITS),
        "xloadp outp_l avdd 0 tarseq_load",
        "xloadn outn_l avdd 0 tarseq_load",
        "vmp outp_l outp 0",
        "vmn outn_l outn 0",
    ])


def static_deck(header, netlist, temp, vdd):
    # SWP follows a sweep source at the driver's static levels, SWN is its complement
    gates = []
    for unit in range(UNITS):
        gates.append(f"bgp{unit} swp{unit} 0 v = v(avdd) * (v(msb) > {unit + 0.5} ? 1 : 0)")
        gates.append(f"bgn{unit} swn{unit} 0 v = v(avdd) - v(swp{unit})")
    for bit in range(4):
        low, high = 2 ** bit, 2 ** (bit + 1)
        gates.append(f"bgpl{bit} swpl{bit} 0 v = v(avdd) * (floor(v(lsb) / {low} + 1e-6) - 2 * floor(v(lsb) / {high} + 1e-6))")
        gates.append(f"bgnl{bit} swnl{bit} 0 v = v(avdd) - v(swpl{bit})")
    # The 1 Tohm shunts give PSP's internal nodes a DC path. Without them some points
    # fell back to gmin stepping and the levels moved by up to 100 nA between runs.
    return f"""linearity static sweeps
.include {header}
.option rshunt=1e12
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
vavdd avdd 0 {{vdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2
vmsb msb 0 0
vlsb lsb 0 0
{chr(10).join(gates)}
{_steering()}
.control
set num_threads=1
set filetype=binary

* trim measurement at 27 C and nominal supplies
option temp={TRIM['temp']}
alter vavdd dc={TRIM['vdd']}
dc vmsb 0 63 1
write trim.raw i(vmp) i(vmn)

* natural order at the corner
option temp={temp}
alter vavdd dc={vdd}
dc vmsb 0 63 1
write natural_msb.raw i(vmp) i(vmn)
dc vlsb 0 15 1
write natural_lsb.raw i(vmp) i(vmn)
.endc
.end
"""


def corner_deck(stimulus, vectors, header, netlist, cosim):
    # Each code is held and only its settled end is read, where reltol 1e-3
    # gave the levels of 1e-4 within 1e-4 LSB at tt in 35 % less time.
    gates = []
    for name, count in (("", UNITS), ("l", 4)):
        for index in range(count):
            gates.append(f"bgn{name}{index} swn{name}{index}_s 0 v = {{vdd}} - v(swp{name}{index})")
            gates.append(f"rgn{name}{index} swn{name}{index}_s swn{name}{index} {DRIVER_OHM}")
    high = " ".join(f"swp{unit}" for unit in range(UNITS)) + " " + " ".join(f"swpl{bit}" for bit in range(4))
    return f"""linearity corner sweep
.include {header}
.option reltol=1e-3
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
{cosim}
vavdd avdd 0 {{vdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2
avectors [{' '.join(f'd_{pin}' for pin in PINS)}] vectors
.model vectors d_source input_file="{vectors}"
xdec {' '.join(f'd_{pin}' for pin in PINS)} {high} sdo table_ok tarseq_decoder_logic output_high={{vdd}} output_resistance={DRIVER_OHM} output_edge=5n output_unknown=0
{chr(10).join(gates)}
{_steering()}
.control
set num_threads=1
save time i(vmp) i(vmn) v(table_ok)
tran 1n {stimulus.time:.1f}n 0 10n
set filetype=binary
write sweep.raw
.endc
.end
"""


def run(folder, stimulus, header, netlist, cosim):
    (folder / "corner_vectors.txt").write_text(stimulus.vectors())
    text = corner_deck(stimulus, "corner_vectors.txt", header, netlist, cosim)
    return benchrun.simulate(folder, "corner", text, minutes=30)


def output(raw):
    return raw["i(vmp)"] - raw["i(vmn)"]


def levels(raw, samples):
    times = raw["time"] * 1e9
    return {code: rawfile.mean_over(times, output(raw), start, stop) for code, start, stop in samples}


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
        cosim = benchrun.decoder(folder, "tarseq_decoder.vvp")

        static = benchrun.simulate(folder, "static", static_deck(header, netlist, temp, vdd), minutes=30,
                                   plots=("trim", "natural_msb", "natural_lsb"))
        trim = output(static["trim"])
        natural = output(static["natural_msb"])
        if trim.size != UNITS + 1 or natural.size != UNITS + 1 or static["natural_lsb"]["i(vmp)"].size != 16:
            raise BenchError("static sweeps are incomplete")
        sequence = afps.search(afps.unit_errors(np.diff(trim)))
        (folder / "ranks.txt").write_text("".join(f"{rank}\n" for rank in sequence.ranks))
        inl_natural, dnl_natural = measure.inl_dnl(measure.segmented_transfer(natural, output(static["natural_lsb"])))

        corner = Stimulus()
        corner.reset()
        corner.load(afps.serial_bits(sequence.ranks))
        corner.sweep()
        raw = run(folder, corner, header, netlist, cosim)
        found = levels(raw, corner.samples)
        inl, dnl = measure.inl_dnl(transfer(found))
        parts = dnl_parts(dnl, np.diff(trim), np.diff(natural), sequence.order)
        write_curves(folder / "curves.csv", inl_natural, dnl_natural, inl, dnl)
        table_ok = rawfile.sample(raw["time"] * 1e9, raw["v(table_ok)"], [corner.samples[-1][2]])[0]

        # The rank-1 unit alone is on at code 16, in both decks
        first = sequence.order[0]
        sentinel_static = natural[first + 1] - natural[first]
        sentinel_corner = found[16] - found[0]
        if abs(sentinel_corner / sentinel_static - 1) > SENTINEL_TOLERANCE:
            raise BenchError(f"the decks drew different dies: unit {first} carries {sentinel_static * 1e6:.4f} uA "
                             f"in the static deck and {sentinel_corner * 1e6:.4f} uA in the corner deck")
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
        "sentinel_static_ua": f"{sentinel_static * 1e6:.5f}",
        "sentinel_corner_ua": f"{sentinel_corner * 1e6:.5f}",
        "table_ok_v": f"{table_ok:.3f}",
        **{name: f"{value:.4f}" if isinstance(value, float) else value for name, value in parts.items()},
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
