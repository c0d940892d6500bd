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

from tarseq import afps, benchrun, gates
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
UNITS = 63
LSB_BITS = 4
CELLS = UNITS + LSB_BITS
HOLD_DROP = 0.2          # V below AVDD, about mid-scale on the load
SLOPE_STEP = 0.2         # V each side of the hold level
TRIM = {"temp": 27, "vdd": 3.3}
SENTINEL_TOLERANCE = 1e-6
INSIDE = (0, 7, 15)      # LSB codes measured inside every MSB segment

# Dynamic block runs
PERIOD = gates.PERIOD    # ns
FIRST_EDGE = 1.0         # ns, first CLK rise of the fit run
FIT_SPAN = (0.2, 0.9)    # part of a step fitted as an exponential
MAX_STEP = "100p"        # transient step limit of the replayed core runs
STEP_AGREEMENT = 0.02    # largest relative gap between a fitted step and the static levels' step
DRIVER_FALL = 1.0        # ns, first CLK fall of the gate drive run
DRIVER_MAX_STEP = "200p" # transient step limit of the gate drive run
GROUPS = (("units", tuple(range(UNITS))), ("LSB cells", tuple(range(UNITS, CELLS))))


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
    dynamics: "Dynamics | None" = None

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

    def voltages(self, on):
        """OUTP's and OUTN's voltages on their loads with the given cells on, as the model
        solves them."""
        on = np.asarray(on, dtype=bool)
        on_current, off_current = float(np.sum(self.cells[on])), float(np.sum(self.cells[~on]))
        count = int(np.count_nonzero(on))

        def side(base, into, conductance, load):
            return (self.avdd / load - base - into + conductance * self.hold_v) / (1 / load + conductance)

        return (side(self.base_p, on_current, self.g_on * on_current + self.g_off * (CELLS - count), self.load_p_ohm),
                side(self.base_n, -on_current, self.g_on * off_current + self.g_off * count, self.load_n_ohm))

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
        if self.dynamics is not None:
            lines += self.dynamics.lines()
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


# Gate drive of one driver

def driver_deck(header, netlist):
    """Unit 0 switched on and off by one driver and the clock block; every other cell
    holds still.

    The rest of the core stays in the deck, held half on, so that the switch gates see
    their drains move as in the whole converter. The driver and the clock block come
    after the loads, which keeps the core's draw."""
    lines = []
    for unit in range(1, UNITS):
        level = "v(avdd)" if unit < UNITS // 2 else "0"
        lines.append(f"bgp{unit} swp{unit} 0 v = {level}")
        lines.append(f"bgn{unit} swn{unit} 0 v = v(avdd) - v(swp{unit})")
    for bit in range(LSB_BITS):
        lines.append(f"bgpl{bit} swpl{bit} 0 v = 0")
        lines.append(f"bgnl{bit} swnl{bit} 0 v = v(avdd)")
    on_rise = DRIVER_FALL + PERIOD / 2
    return f"""model gate drive run
.include {header}
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2
{chr(10).join(lines)}
{benchrun.steering_instance(UNITS)}
xloadp outp avdd 0 tarseq_load
xloadn outn avdd 0 tarseq_load

* one driver, its data set half a period before each CLK rise
* CLK starts high with the slave open, so the master's state, set off by the .ic,
* reaches the gates at the operating point. CLK then falls and the master takes the
* data before each rise as it does at the CLK period, so two rises give both edges.
vclk clk_s 0 pulse({{dvdd}} 0 {DRIVER_FALL}n 100p 100p {PERIOD / 2 - 0.1}n {PERIOD}n)
rclk clk_s clk 300
vdata data_s 0 pwl(0 {{dvdd}} {on_rise + PERIOD / 2}n {{dvdd}} {on_rise + PERIOD / 2 + 0.1}n 0)
rdata data_s data 300
xclock clk ck ckb avdd dvdd 0 tarseq_clock
xdrv data ck ckb swp0 swn0 avdd dvdd 0 tarseq_driver
.ic v(xdrv.mq)=0 v(xdrv.mqb)={{vdd}}

.control
set num_threads=1
set filetype=binary
save time v(clk) v(swp0) v(swn0)
tran 10p {on_rise + PERIOD + gates.WINDOW[1] + 0.5:g}n 0 {DRIVER_MAX_STEP}
rusage all
write drive.raw
.endc
.end
"""


def rising_edges(times, clk, dvdd):
    """Times of the rising crossings of DVDD/2."""
    above = clk > dvdd / 2
    index = np.flatnonzero(~above[:-1] & above[1:])
    return times[index] + (dvdd / 2 - clk[index]) * (times[index + 1] - times[index]) / (clk[index + 1] - clk[index])


def driver_drive(raw, dvdd):
    """Unit 0's on and off edges, given to every cell."""
    times = raw["time"] * 1e9
    edges = rising_edges(times, raw["v(clk)"], dvdd)
    if edges.size != 2:
        raise BenchError(f"the gate drive run shows {edges.size} CLK rises, not 2")
    on, off = (gates.cut(times, raw["v(swp0)"], raw["v(swn0)"], edge) for edge in edges)
    before, after = on.start(), off.end()
    if on.end()[0] < on.end()[1] or off.start()[0] < off.start()[1] or before[0] > before[1] or after[0] > after[1]:
        raise BenchError("the driver did not switch on and then off in the gate drive run")
    return gates.uniform(on, off)


def driver_run(folder, header, netlist, dvdd):
    raw = benchrun.simulate(folder, "drive", driver_deck(header, netlist), minutes=20, plots=("drive",))
    return driver_drive(raw, dvdd)


# Dynamic figures of every cell

@dataclass
class StepFit:
    delay: float      # ns from the CLK edge
    tau: float        # ns
    size: float       # V of the differential output
    expected: float   # V of the same step in the static levels


@dataclass
class Dynamics:
    """Delays from the CLK edge and time constants of every cell, in ns."""
    on_delay: np.ndarray
    off_delay: np.ndarray
    on_tau: np.ndarray
    off_tau: np.ndarray
    fits: dict = field(default_factory=dict)    # (on, off) StepFit by group name

    def lines(self):
        lines = []
        for cell in range(CELLS):
            name = f"unit{cell}" if cell < UNITS else f"lsb{cell - UNITS}"
            lines += [f"{name}_on_delay_ns {self.on_delay[cell]:.9e}",
                      f"{name}_off_delay_ns {self.off_delay[cell]:.9e}",
                      f"{name}_on_tau_ns {self.on_tau[cell]:.9e}",
                      f"{name}_off_tau_ns {self.off_tau[cell]:.9e}"]
        return lines


def fit_pattern():
    """Cell states before the first CLK edge and after each: every group on, then off."""
    states = [np.zeros(CELLS, dtype=bool)]
    for _, cells in GROUPS:
        on = np.zeros(CELLS, dtype=bool)
        on[list(cells)] = True
        states += [on, np.zeros(CELLS, dtype=bool)]
    edges = [FIRST_EDGE + PERIOD * k for k in range(len(states) - 1)]
    return np.array(states), edges


def replay_deck(title, header, netlist, drive, states, edges, stop, raw, marks=()):
    """Steering core and loads, every cell's gates replayed from the drive.

    The core and the loads are expanded as in the static decks, so a sample is the same
    die. A source with a corner at each mark puts a time point exactly on every sample
    instant."""
    mark = ""
    if len(marks):
        words = " ".join(f"{time:.4f}n {index % 2}" for index, time in enumerate(marks))
        mark = benchrun.wrap(f"vmark mark 0 pwl(0 0 {words})") + "\nrmark mark 0 1meg"
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
vavdd avdd 0 {{vdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2
{drive.sources(states, edges)}
{mark}
{benchrun.steering_instance(UNITS)}
xloadp outp avdd 0 tarseq_load
xloadn outn avdd 0 tarseq_load

.control
set num_threads=1
set filetype=binary
save time v(outp) v(outn)
tran 10p {stop:.4f}n 0 {MAX_STEP}
rusage all
write {raw}.raw
.endc
.end
"""


def dynamic_deck(header, netlist, drive):
    """The dynamic block run: every group on, then off, at the CLK period."""
    states, edges = fit_pattern()
    return replay_deck("model dynamic block run", header, netlist, drive, states, edges, edges[-1] + PERIOD - 0.4,
                       "dynamic")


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
    low, high = FIT_SPAN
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


def step_fits(raw, parameters):
    """Delay, time constant and size of every group's on and off step, each held to the
    step that the static levels give."""
    states, edges = fit_pattern()
    times = raw["time"] * 1e9
    output = raw["v(outn)"] - raw["v(outp)"]
    fits = {}
    for number, (name, _) in enumerate(GROUPS):
        pair = []
        for step in (2 * number, 2 * number + 1):
            edge = edges[step]
            delay, tau, size = fit_step(times, output, edge, edge + PERIOD - 0.5)
            before, after = parameters.voltages(states[step]), parameters.voltages(states[step + 1])
            expected = (after[1] - after[0]) - (before[1] - before[0])
            if not abs(size / expected - 1) < STEP_AGREEMENT:
                direction = "on" if step % 2 == 0 else "off"
                raise BenchError(f"the {name} {direction} step is {size * 1e3:.4f} mV where the static levels "
                                 f"give {expected * 1e3:.4f} mV")
            pair.append(StepFit(delay=delay, tau=tau, size=size, expected=expected))
        fits[name] = tuple(pair)
    return fits


def cell_dynamics(fits, drive):
    """Every cell's figures: its group's time constants, and its group's delay moved by
    the gap between its gate crossing and the group's mean crossing."""
    on_crossing, off_crossing = drive.crossings()
    figures = {name: np.zeros(CELLS) for name in ("on_delay", "off_delay", "on_tau", "off_tau")}
    covered = np.zeros(CELLS, dtype=bool)
    for name, cells in GROUPS:
        cells = list(cells)
        on, off = fits[name]
        figures["on_delay"][cells] = on.delay + on_crossing[cells] - np.mean(on_crossing[cells])
        figures["off_delay"][cells] = off.delay + off_crossing[cells] - np.mean(off_crossing[cells])
        figures["on_tau"][cells] = on.tau
        figures["off_tau"][cells] = off.tau
        covered[cells] = True
    if not np.all(covered):
        raise BenchError("the fit groups leave cells out")
    delays = np.concatenate([figures["on_delay"], figures["off_delay"]])
    taus = np.concatenate([figures["on_tau"], figures["off_tau"]])
    if not (np.all(np.isfinite(delays)) and np.all(delays >= 0) and np.all(delays < PERIOD)):
        raise BenchError(f"cell delays of {np.min(delays):.4f} to {np.max(delays):.4f} ns leave the CLK period")
    if not (np.all(np.isfinite(taus)) and np.all(taus > 0)):
        raise BenchError("a fitted time constant is not positive")
    return Dynamics(fits=fits, **figures)


def dynamic_parameters(folder, header, netlist, vdd, drive, parameters):
    """Per-cell delays and time constants from the steering core and loads replaying
    the drive at the CLK period, fitted on the differential output."""
    if abs(parameters.avdd - vdd) > 1e-9:
        raise BenchError(f"the static parameters are for {parameters.avdd} V, not {vdd} V")
    raw = benchrun.simulate(folder, "dynamic", dynamic_deck(header, netlist, drive), minutes=20, plots=("dynamic",))
    return cell_dynamics(step_fits(raw, parameters), drive)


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

