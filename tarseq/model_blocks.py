"""Block runs that give the real-number model its parameters, and the decks they share.

Every static deck here expands the steering core and then both loads, in that order,
and differs from the others only in its drive. The kit draws each device's mismatch in
instance order, so two decks of one sample are then the same die, which the sentinel
currents show.
"""

import os
import subprocess
from dataclasses import dataclass, field

import numpy as np

from tarseq import afps, benchrun
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
UNITS = 63
LSB_BITS = 4
CELLS = UNITS + LSB_BITS
HOLD_DROP = 0.2          # V below AVDD, about mid-scale on the load
SLOPE_STEP = 0.2         # V each side of the hold level
TRIM = {"temp": 27, "vdd": 3.3}
SENTINEL_TOLERANCE = 1e-4
INSIDE = (0, 7, 15)      # LSB codes measured inside every MSB segment

# Settling run
SETTLE_PERIOD = 20.0     # ns
SETTLE_EDGES = (30.0, 50.0)  # rise and fall of unit 0; the CLK edge at 10 ns sets the latch low
SETTLE_FIT = (0.2, 0.9)  # part of the step fitted as an exponential


@dataclass
class Parameters:
    avdd: float
    hold_v: float
    load_p_ohm: float
    load_n_ohm: float
    base_p: float                 # A into OUTP with every cell off
    base_n: float                 # A into OUTN with every cell off
    cells: np.ndarray             # A each cell adds to OUTP when on: 63 units, then LSB bits 0 to 3
    g_on: float                   # S of all cells on one output, per A of their current
    g_off: float                  # S of one off cell at an output
    settling: dict = field(default_factory=dict)

    @property
    def units(self):
        return self.cells[:UNITS]

    @property
    def lsb_cells(self):
        return self.cells[UNITS:]

    def full_scale(self):
        """Single-ended full scale of OUTP: 1024/1023 of the span with outputs held."""
        return float(np.sum(self.cells)) * 1024 / 1023

    def output_resistance(self):
        """Resistance of the output that carries every cell, from the fitted conductance."""
        return 1 / (self.g_on * float(np.sum(self.cells)))

    def text(self):
        lines = [
            f"avdd_v {self.avdd:.9e}",
            f"hold_v {self.hold_v:.9e}",
            f"load_p_ohm {self.load_p_ohm:.9e}",
            f"load_n_ohm {self.load_n_ohm:.9e}",
            f"base_p_a {self.base_p:.9e}",
            f"base_n_a {self.base_n:.9e}",
            f"g_on_s_per_a {self.g_on:.9e}",
            f"g_off_s {self.g_off:.9e}",
        ]
        lines += [f"unit{unit}_a {value:.9e}" for unit, value in enumerate(self.units)]
        lines += [f"lsb{bit}_a {value:.9e}" for bit, value in enumerate(self.lsb_cells)]
        lines += [f"{name} {value:.9e}" for name, value in self.settling.items()]
        return "\n".join(lines) + "\n"


def _gates(ranks):
    """Gate sources at the driver's static levels.

    Unit u is on when the MSB code reaches its rank, and cell i alone when v(single) is i,
    so one sweep of v(single) turns each cell on by itself."""
    lines = []
    for unit, rank in enumerate(ranks):
        lines.append(f"bgp{unit} swp{unit} 0 v = (v(msb) > {rank - 0.5} || abs(v(single) - {unit}) < 0.5) ? v(avdd) : 0")
        lines.append(f"bgn{unit} swn{unit} 0 v = v(avdd) - v(swp{unit})")
    for bit in range(LSB_BITS):
        low, high = 2 ** bit, 2 ** (bit + 1)
        on = f"floor(v(lsb) / {low} + 1e-6) - 2 * floor(v(lsb) / {high} + 1e-6) > 0.5"
        lines.append(f"bgpl{bit} swpl{bit} 0 v = ({on} || abs(v(single) - {UNITS + bit}) < 0.5) ? v(avdd) : 0")
        lines.append(f"bgnl{bit} swnl{bit} 0 v = v(avdd) - v(swpl{bit})")
    return "\n".join(lines)


def static_deck(title, header, netlist, ranks, code, control):
    """The steering core and both loads, driven from a code source.

    code is the expression of node code in v(index). Each output reaches its load
    through a current meter and can be held at hold_v through rhp and rhn, which the
    control lines set to 1 mohm or 1 Tohm."""
    steering = benchrun.steering_instance(UNITS)
    # The 1 Tohm shunts give PSP's internal nodes a DC path, as in the linearity bench
    return f"""{title}
.include {header}
.option rshunt=1e12
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
.param hold_v={{vdd - {HOLD_DROP}}}
vavdd avdd 0 {{vdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2

* drive
vindex index 0 0
vsingle single 0 -1
bcode code 0 v = {code}
bmsb msb 0 v = floor((v(code) + 0.5) / 16)
blsb lsb 0 v = v(code) - 16 * v(msb)
{_gates(ranks)}

* core, loads, meters and holds
{steering}
xloadp loadp avdd 0 tarseq_load
xloadn loadn avdd 0 tarseq_load
vcp outp_j outp 0
vcn outn_j outn 0
vlp loadp outp_j 0
vln loadn outn_j 0
rhp outp_j holdp 1m
rhn outn_j holdn 1m
vhp holdp 0 {{hold_v}}
vhn holdn 0 {{hold_v}}

.control
set num_threads=1
set filetype=binary
{control}
.endc
.end
"""


HELD = "alter rhp = 1m\nalter rhn = 1m"
FREE = "alter rhp = 1e12\nalter rhn = 1e12"
SENTINEL_CONTROL = f"""* sentinel: unit 0 and the 8 uA cell alone, outputs held
{HELD}
dc vsingle -1 0 1
write sentinel_unit.raw i(vcp)
dc vsingle {UNITS + 3} {UNITS + 3} 1
write sentinel_lsb.raw i(vcp)"""


def block_control(vdd, trim=True):
    """Cell currents and output slopes at the corner with the outputs held, then the
    natural order on the loads at the 27 C trim conditions."""
    held = f"""{SENTINEL_CONTROL}

* each cell alone, outputs held
dc vsingle -1 {CELLS - 1} 1
write cells.raw i(vcp) i(vcn) i(vlp) i(vln) v(outp_j) v(outn_j)

* output slopes with every cell off
dc vhp {vdd - HOLD_DROP - SLOPE_STEP} {vdd - HOLD_DROP + SLOPE_STEP} {SLOPE_STEP}
write slope_p.raw i(vcp) v(outp_j)
dc vhn {vdd - HOLD_DROP - SLOPE_STEP} {vdd - HOLD_DROP + SLOPE_STEP} {SLOPE_STEP}
write slope_n.raw i(vcn) v(outn_j)"""
    if not trim:
        return held
    return f"""{held}

* trim measurement: natural order on the loads at 27 C and nominal supply
{FREE}
option temp={TRIM['temp']}
alter vavdd dc={TRIM['vdd']}
dc vindex 0 {UNITS} 1
write trim.raw i(vlp) i(vln)"""


def block_deck(header, netlist, vdd, trim=True):
    return static_deck("model block runs", header, netlist, [unit + 1 for unit in range(UNITS)],
                       "16 * v(index)", block_control(vdd, trim))


HELD_PLOTS = ("sentinel_unit", "sentinel_lsb", "cells", "slope_p", "slope_n")
BLOCK_PLOTS = HELD_PLOTS + ("trim",)


def sentinel(found):
    """Unit 0's and the 8 uA cell's currents with the outputs held."""
    unit, lsb = found["sentinel_unit"]["i(vcp)"], found["sentinel_lsb"]["i(vcp)"]
    if unit.size != 2 or lsb.size != 1:
        raise BenchError("sentinel sweeps are incomplete")
    return float(unit[1] - unit[0]), float(lsb[0] - unit[0])


def check_sentinels(first, second):
    for name, a, b in zip(("unit 0", "8 uA cell"), first, second):
        if not np.isfinite(a) or not np.isfinite(b) or abs(b / a - 1) > SENTINEL_TOLERANCE:
            raise BenchError(f"the decks drew different dies: {name} carries {a * 1e6:.6f} uA "
                             f"and {b * 1e6:.6f} uA")


def _slope(raw, current, voltage):
    values, volts = raw[current], raw[voltage]
    if values.size != 3:
        raise BenchError("output slope sweep is incomplete")
    return float(np.polyfit(volts, values, 1)[0])


def parameters(found, vdd):
    """The model's static parameters from the held block runs, at ports only."""
    cells = found["cells"]
    if cells["i(vcp)"].size != CELLS + 1:
        raise BenchError("cell sweep is incomplete")
    into_p = cells["i(vcp)"]
    held_p, held_n = float(cells["v(outp_j)"][0]), float(cells["v(outn_j)"][0])
    load_p = (vdd - held_p) / float(cells["i(vlp)"][0])
    load_n = (vdd - held_n) / float(cells["i(vln)"][0])
    added = into_p[1:] - into_p[0]
    total = float(np.sum(added))
    if not np.all(added > 0) or not all(np.isfinite([load_p, load_n, total])):
        raise BenchError("cell currents or loads are not physical")

    # Every cell sits on OUTN when all are off, and none sits on OUTP
    g_on = _slope(found["slope_n"], "i(vcn)", "v(outn_j)") / total
    g_off = _slope(found["slope_p"], "i(vcp)", "v(outp_j)") / CELLS
    return Parameters(avdd=vdd, hold_v=(held_p + held_n) / 2, load_p_ohm=load_p, load_n_ohm=load_n,
                      base_p=float(into_p[0]), base_n=float(cells["i(vcn)"][0]), cells=added,
                      g_on=g_on, g_off=g_off)


def trim_sequence(found):
    """AFPS order from the 27 C natural-order sweep on the loads."""
    trim = found["trim"]["i(vlp)"] - found["trim"]["i(vln)"]
    if trim.size != UNITS + 1:
        raise BenchError("trim sweep is incomplete")
    return afps.search(afps.unit_errors(np.diff(trim)))


def inside_codes():
    return [16 * step + low for step in range(UNITS + 1) for low in INSIDE]


def transfer_control():
    count = len(INSIDE) * (UNITS + 1)
    return f"""{SENTINEL_CONTROL}

* programmed order on the loads at the corner
{FREE}
dc vindex 0 {count - 1} 1
write codes.raw i(vlp) i(vln)"""


def transfer_deck(header, netlist, ranks):
    picks = len(INSIDE)
    step = f"floor((v(index) + 0.5) / {picks})"
    low = f"pwl(v(index) - {picks} * {step}, " + ", ".join(f"{index}, {value}" for index, value in enumerate(INSIDE)) + ")"
    return static_deck("model agreement transistor levels", header, netlist, ranks, f"16 * {step} + {low}",
                       transfer_control())


TRANSFER_PLOTS = ("sentinel_unit", "sentinel_lsb", "codes")


# Settling of one cell

def settling_deck(header, netlist, vdd, dvdd):
    """Unit 0 switched by one driver and the clock block; every other cell holds still.

    The rest of the core stays in the deck, held half on, so that the outputs carry
    every switch's drain as in the whole converter. The driver and the clock block
    come after the loads, which keeps the core's draw."""
    gates = []
    for unit in range(1, UNITS):
        level = "v(avdd)" if unit < UNITS // 2 else "0"
        gates.append(f"bgp{unit} swp{unit} 0 v = {level}")
        gates.append(f"bgn{unit} swn{unit} 0 v = v(avdd) - v(swp{unit})")
    for bit in range(LSB_BITS):
        gates.append(f"bgpl{bit} swpl{bit} 0 v = 0")
        gates.append(f"bgnl{bit} swnl{bit} 0 v = v(avdd)")
    steering = benchrun.steering_instance(UNITS)
    rise, fall = SETTLE_EDGES
    return f"""model settling run
.include {header}
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2
{chr(10).join(gates)}
{steering}
xloadp outp avdd 0 tarseq_load
xloadn outn avdd 0 tarseq_load

* one driver, its data set half a period before each CLK rise
* The operating point leaves the driver's latches in either state, so a first CLK
* rise with the data low sets them before the two steps.
vclk clk_s 0 pulse(0 {{dvdd}} {SETTLE_PERIOD / 2}n 100p 100p {SETTLE_PERIOD / 2 - 0.1}n {SETTLE_PERIOD}n)
rclk clk_s clk 300
vdata data_s 0 pwl(0 0 {rise - SETTLE_PERIOD / 2}n 0 {rise - SETTLE_PERIOD / 2 + 0.1}n {{dvdd}}
+ {fall - SETTLE_PERIOD / 2}n {{dvdd}} {fall - SETTLE_PERIOD / 2 + 0.1}n 0)
rdata data_s data 300
xclock clk ck ckb avdd dvdd 0 tarseq_clock
xdrv data ck ckb swp0 swn0 avdd dvdd 0 tarseq_driver

.control
set num_threads=1
set filetype=binary
save time v(outp) v(outn) v(clk)
tran 10p {fall + SETTLE_PERIOD - 0.5}n 0 25p
write settle.raw
.endc
.end
"""


def crossing(times, values, level, after):
    """First time after a given time at which a vector crosses a level."""
    index = np.flatnonzero((times > after) & (np.diff(np.sign(values - level), prepend=0) != 0))
    if index.size == 0 or index[0] == 0:
        raise BenchError(f"no crossing of {level:g} after {after:g}")
    k = index[0]
    return float(times[k - 1] + (level - values[k - 1]) * (times[k] - times[k - 1]) / (values[k] - values[k - 1]))


def fit_step(times, values, edge, stop):
    """Delay from the edge, time constant and size of one step, fitted as an exponential.

    Between 20 and 90 % of the step, ln(1 - p) falls on a line of slope -1/tau that
    crosses zero at the delay."""
    window = (times >= edge) & (times <= stop)
    if np.count_nonzero(window) < 20:
        raise BenchError("settling record too short")
    t, v = times[window], values[window]
    start, final = float(v[0]), float(np.mean(v[t > stop - 2.0]))
    if abs(final - start) == 0:
        raise BenchError("the output did not step")
    progress = (v - start) / (final - start)
    low, high = SETTLE_FIT
    inside = (progress > low) & (progress < high)
    # Only the first pass through the window counts
    first = np.flatnonzero(inside)
    if first.size < 5:
        raise BenchError("too few points on the step")
    run = first[: np.argmax(np.diff(np.append(first, first[-1] + 2)) > 1) + 1]
    slope, intercept = np.polyfit(t[run] - edge, np.log(1 - progress[run]), 1)
    if slope >= 0:
        raise BenchError("the step does not settle")
    tau = -1 / slope
    return intercept * tau, tau, final - start


def settling(raw, dvdd):
    """Delay and time constant of the differential output, from both steps."""
    times = raw["time"] * 1e9
    output = raw["v(outn)"] - raw["v(outp)"]
    fits = []
    for edge_time in SETTLE_EDGES:
        edge = crossing(times, raw["v(clk)"], dvdd / 2, edge_time - 1.0)
        fits.append(fit_step(times, output, edge, edge + SETTLE_PERIOD - 1.0))
    delays, taus, steps = zip(*fits)

    # A latch that missed an edge leaves one step empty, and its fit is noise
    if steps[0] * steps[1] >= 0 or not 0.8 < abs(steps[0] / steps[1]) < 1.25:
        raise BenchError(f"the two steps do not mirror each other: {steps[0]:.4g} V and {steps[1]:.4g} V")
    return {"delay_ns": float(np.mean(delays)), "tau_ns": float(np.mean(taus)),
            "delay_spread_ns": float(max(delays) - min(delays)), "tau_spread_ns": float(max(taus) - min(taus))}


def environment():
    """Supplies of the run's corner as signoff sets them."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    except ValueError as error:
        raise BenchError(f"corner supply not readable: {error}") from None
    except KeyError as error:
        raise BenchError(f"{error} is not set") from None


def block_runs(folder, header, netlist, vdd):
    found = benchrun.simulate(folder, "blocks", block_deck(header, netlist, vdd), minutes=20, plots=BLOCK_PLOTS)
    return parameters(found, vdd), trim_sequence(found), sentinel(found)


def settling_run(folder, header, netlist, vdd, dvdd):
    raw = benchrun.simulate(folder, "settle", settling_deck(header, netlist, vdd, dvdd), minutes=20, plots=("settle",))
    return settling(raw, dvdd)


def run_model(folder, vvp, parameters, bits, log_name, plusargs=(), minutes=10):
    """Run a compiled model testbench in the run folder with its parameters and table."""
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing (make model)")
    (folder / "model_parameters.txt").write_text(parameters.text())
    (folder / "serial_bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    log = folder / log_name
    arguments = ["+model_parameters=model_parameters.txt", "+serial_bits=serial_bits.txt", *plusargs]
    with open(log, "w") as handle:
        status = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "FATAL" in text or "error" in text.lower():
        raise BenchError(f"model run failed, see {log}")
    return log


def read_levels(path):
    """Code, IOUTP and IOUTN lines that a model testbench printed."""
    codes, levels = [], []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if not words or words[0] != "level":
            continue
        try:
            codes.append(int(words[1]))
            levels.append((float(words[2]), float(words[3])))
        except (IndexError, ValueError):
            raise BenchError(f"{path}: unparsed line: {line}") from None
    if not codes:
        raise BenchError(f"{path}: no levels")
    return np.array(codes), np.array(levels)

