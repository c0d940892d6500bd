"""Block runs that give the real-number model its parameters, and the decks they share.

Every static deck here expands the steering core and then both loads, in that order,
and differs from the others only in its drive and in the zero-volt meters of the block
deck's core. The kit draws each device's mismatch in instance order, so two decks of one
sample are then the same die, which the sentinel currents show.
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
RELTOL = 1e-6            # of the static decks, tighter than the header's
HELD_S = 1e3             # S of a held output
OPEN_S = 1e-12           # S of a free one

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


def cells_on(*cells):
    on = np.zeros(CELLS, dtype=bool)
    on[list(cells)] = True
    return on


@dataclass
class Point:
    """One point of a static sweep: the cells on, and the outputs held or on their loads."""
    on: np.ndarray
    held: bool = True
    shift: tuple = (0.0, 0.0)    # V added to the hold level of OUTP and OUTN


def index_runs(flags):
    """First and last sweep index of every run of set flags."""
    on = np.flatnonzero(np.asarray(flags, dtype=bool))
    if not on.size:
        return []
    runs = np.split(on, np.flatnonzero(np.diff(on) > 1) + 1)
    return [(int(run[0]), int(run[-1])) for run in runs]


def index_condition(flags):
    """A condition on v(index) that holds at the sweep indices where flags is set."""
    terms = [f"(v(index) > {first - 0.5} && v(index) < {last + 0.5})" for first, last in index_runs(flags)]
    return " || ".join(terms) if terms else "0"


def index_levels(values):
    """An expression in v(index) that takes values[k] at index k."""
    values = [float(value) for value in values]
    if len(set(values)) == 1:
        return f"{values[0]:g}"
    return "pwl(v(index), " + ", ".join(f"{index}, {value:g}" for index, value in enumerate(values)) + ")"


def gate_sources(states):
    """SWP and SWN sources of every cell at the driver's static levels, from its state at
    each sweep index: states has a row an index and a column a cell."""
    lines = []
    for cell in range(CELLS):
        positive, negative = gates.port_names(cell)
        lines.append(benchrun.wrap(f"bg{positive} {positive} 0 v = ({index_condition(states[:, cell])}) ? v(avdd) : 0"))
        lines.append(f"bg{negative} {negative} 0 v = v(avdd) - v({positive})")
    return lines


def point_sources(points):
    """Gate, hold and hold-level sources that set every point at its sweep index."""
    states = np.array([point.on for point in points], dtype=bool)
    held = [point.held for point in points]
    shifts = np.array([point.shift for point in points], dtype=float)
    lines = gate_sources(states)
    hold = index_condition(held)
    for side, output in enumerate("pn"):
        lines.append(benchrun.wrap(f"bh{output} out{output}_j hold{output} i = v(out{output}_j, hold{output}) * "
                                   f"(({hold}) ? {HELD_S:g} : {OPEN_S:g})"))
        lines.append(f"vh{output} level{output} 0 {{hold_v}}")
        lines.append(benchrun.wrap(f"bs{output} hold{output} level{output} v = {index_levels(shifts[:, side])}"))
    return "\n".join(lines)


def static_deck(title, header, netlist, points, steering, control):
    """The steering core and both loads, each point of a sweep set by v(index).

    Each output reaches its load through a current meter, and a conductance that the
    point turns on holds it at hold_v plus the point's shift."""
    # The 1 Tohm shunts give PSP's internal nodes a DC path, as in the linearity bench.
    # Each point starts Newton near its answer, and at the header's reltol of 1e-4 a
    # weakly tied node then lagged from point to point by up to 6e-5 LSB on the levels.
    return f"""{title}
.include {header}
.option rshunt=1e12 reltol={RELTOL:g}
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
.param hold_v={{vdd - {HOLD_DROP}}}
vavdd avdd 0 {{vdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2

* drive and holds by sweep index
vindex index 0 0
{point_sources(points)}

* core, loads and meters
{steering}
xload loadp loadn avdd 0 tarseq_load
vcp outp_j outp 0
vcn outn_j outn 0
vlp loadp outp_j 0
vln loadn outn_j 0

.control
set num_threads=1
set filetype=binary
{control}
rusage all
.endc
.end
"""


# Unit 0 and the 8 uA cell alone against every cell off, outputs held. Both decks of a
# sample start with these points, so that they reach them along the same path.
SENTINEL_POINTS = [Point(cells_on()), Point(cells_on(0)), Point(cells_on(UNITS + 3))]


def block_points():
    """Held points at the corner: the sentinels, each LSB cell alone, each output's slope
    with every cell off, and every unit on OUTP for the unit meters."""
    points = SENTINEL_POINTS + [Point(cells_on(UNITS + bit)) for bit in (2, 1, 0)]
    for side in range(2):
        for step in (-SLOPE_STEP, 0.0, SLOPE_STEP):
            shift = [0.0, 0.0]
            shift[side] = step
            points.append(Point(cells_on(), shift=tuple(shift)))
    return points + [Point(cells_on(*range(UNITS)))]


LSB_ALONE = (5, 4, 3, 2)          # block point of LSB cell 0 to 3 alone
SLOPES = {"p": (6, 0, 8), "n": (9, 0, 11)}
UNITS_ON = 12
# Trim measurement: the natural order on the loads, each code held and then released.
# The steps hold each unit's current on both outputs, which a meter on one side does not
# (2.4e-6 apart at tt), and the AFPS order follows such differences.
TRIM_POINTS = [Point(cells_on(*range(step)), held=held) for step in range(UNITS + 1) for held in (True, False)]


def meter_vectors():
    return " ".join(f"i(vdu{unit})" for unit in range(UNITS))


def block_control(points, trim=True):
    """The held points at the corner, then the 27 C trim measurement in the natural order."""
    held = f"""dc vindex 0 {len(points) - 1} 1
{benchrun.wrap("write units.raw " + meter_vectors())}
write held.raw i(vcp) i(vcn) i(vlp) i(vln) v(outp_j) v(outn_j)"""
    if not trim:
        return held
    return f"""{held}

* trim measurement: natural order on the loads at 27 C and nominal supply
option temp={TRIM['temp']}
alter vavdd dc={TRIM['vdd']}
dc vindex {len(points)} {len(points) + len(TRIM_POINTS) - 1} 1
write trim.raw i(vlp) i(vln)"""


def block_deck(header, netlist, vdd, trim=True):
    points = block_points()
    return static_deck("model block runs", header, netlist, points + TRIM_POINTS,
                       benchrun.metered_steering(UNITS), block_control(points, trim))


HELD_PLOTS = ("held", "units")
BLOCK_PLOTS = HELD_PLOTS + ("trim",)


def sentinel(raw):
    """Unit 0's and the 8 uA cell's currents with the outputs held, from the first points of a sweep."""
    into_p = raw["i(vcp)"]
    if into_p.size < len(SENTINEL_POINTS):
        raise BenchError("the sentinel points are incomplete")
    return float(into_p[1] - into_p[0]), float(into_p[2] - into_p[0])


def check_sentinels(first, second):
    for name, a, b in zip(("unit 0", "8 uA cell"), first, second):
        if not np.isfinite(a) or not np.isfinite(b) or abs(b / a - 1) > SENTINEL_TOLERANCE:
            raise BenchError(f"the decks drew different dies: {name} carries {a * 1e6:.6f} uA "
                             f"and {b * 1e6:.6f} uA")


def _slope(raw, current, voltage, points):
    values, volts = raw[current][list(points)], raw[voltage][list(points)]
    return float(np.polyfit(volts, values, 1)[0])


def unit_currents(raw, point=0):
    """Every unit's current by its drain meter at one point of a run."""
    try:
        currents = np.array([raw[f"i(vdu{unit})"][point] for unit in range(UNITS)], dtype=float)
    except (KeyError, IndexError):
        raise BenchError("the unit currents were not all read") from None
    if not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise BenchError("the unit currents are not physical")
    return currents


def parameters(found, vdd):
    """The model's static parameters from the held block runs, at ports and unit meters only."""
    held = found["held"]
    if held["i(vcp)"].size != len(block_points()):
        raise BenchError("the held sweep is incomplete")
    into_p = held["i(vcp)"]
    held_p, held_n = float(held["v(outp_j)"][0]), float(held["v(outn_j)"][0])
    load_p = (vdd - held_p) / float(held["i(vlp)"][0])
    load_n = (vdd - held_n) / float(held["i(vln)"][0])

    # A unit's current moves by a few parts in a million between OUTN and OUTP, so the
    # meters are read with every unit on OUTP
    lsb = into_p[list(LSB_ALONE)] - into_p[0]
    added = np.concatenate([unit_currents(found["units"], UNITS_ON), lsb])
    total = float(np.sum(added))
    if not np.all(added > 0) or not all(np.isfinite([load_p, load_n, total])):
        raise BenchError("cell currents or loads are not physical")

    # Every cell sits on OUTN when all are off, and none sits on OUTP
    g_on = _slope(held, "i(vcn)", "v(outn_j)", SLOPES["n"]) / total
    g_off = _slope(held, "i(vcp)", "v(outp_j)", SLOPES["p"]) / CELLS
    return Parameters(avdd=vdd, hold_v=(held_p + held_n) / 2, load_p_ohm=load_p, load_n_ohm=load_n,
                      base_p=float(into_p[0]), base_n=float(held["i(vcn)"][0]), cells=added,
                      g_on=g_on, g_off=g_off)


def trim_sequence(found):
    """AFPS order from the steps of the 27 C natural-order sweep on the loads."""
    levels = found["trim"]["i(vlp)"] - found["trim"]["i(vln)"]
    if levels.size != len(TRIM_POINTS):
        raise BenchError("trim sweep is incomplete")
    return afps.search(afps.unit_errors(np.diff(levels[1::2])))


def inside_codes(inside=INSIDE):
    return [16 * step + low for step in range(UNITS + 1) for low in inside]


def transfer_order(codes):
    """Codes in sweep order: segments upwards, each alternately up and down, so that a
    change of segment switches one unit and leaves the LSB cells as they are."""
    codes = sorted(set(int(code) for code in codes))
    order = []
    for segment in range(UNITS + 1):
        inside = [code for code in codes if code >> 4 == segment]
        order += inside if segment % 2 == 0 else inside[::-1]
    return order


def code_cells(code, ranks):
    """Cells on at a code of the programmed order: a unit from its rank, LSB cell b on bit b."""
    return gates.cell_states([code], ranks)[0]


def transfer_points(ranks, order):
    """The sentinels, then each code of the order held and then on the loads.

    With the outputs free, the first Newton steps after a cell switches swing them by
    volts on their loads, and about one point in five fell back to gmin stepping from
    scratch. Held, the switching converges in a few steps, and the release after it is
    a smooth step."""
    points = list(SENTINEL_POINTS)
    for code in order:
        on = code_cells(code, ranks)
        points += [Point(on), Point(on, held=False)]
    return points


def transfer_deck(header, netlist, ranks, order):
    """The transistors' levels, on the core without meters, so that the sentinels also
    show the metered core of the block deck to be the same die."""
    points = transfer_points(ranks, order)
    control = f"dc vindex 0 {len(points) - 1} 1\nwrite codes.raw i(vcp) i(vlp) i(vln)"
    return static_deck("model agreement transistor levels", header, netlist, points,
                       benchrun.steering_instance(UNITS), control)


def transfer_levels(raw, order):
    """Differential levels by code, ascending, from the free points of a transfer run."""
    levels = raw["i(vlp)"] - raw["i(vln)"]
    if levels.size != len(SENTINEL_POINTS) + 2 * len(order):
        raise BenchError("the transistor sweep is incomplete")
    by_code = dict(zip(order, levels[len(SENTINEL_POINTS) + 1::2]))
    codes = np.array(sorted(by_code))
    return codes, np.array([by_code[code] for code in codes])


TRANSFER_PLOTS = ("codes",)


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
xload outp outn avdd 0 tarseq_load

* one driver, its data set half a period before each CLK rise
* CLK starts high with the slave open, so the master's state, set off by the .ic,
* reaches the gates at the operating point. CLK then falls and the master takes the
* data before each rise as it does at the CLK period, so two rises give both edges.
vclk clk_s 0 pulse({{dvdd}} 0 {DRIVER_FALL}n 100p 100p {PERIOD / 2 - 0.1}n {PERIOD}n)
rclk clk_s clk 300
vdata data_s 0 pwl(0 {{dvdd}} {on_rise + PERIOD / 2}n {{dvdd}} {on_rise + PERIOD / 2 + 0.1}n 0)
rdata data_s data 300
xclock clk ck ckb avdd dvdd 0 0 tarseq_clock
xdrv data ck ckb swp0 swn0 avdd dvdd 0 0 tarseq_driver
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


def replay_deck(title, header, netlist, drive, states, edges, stop, raw, marks=(), saves=()):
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
xload outp outn avdd 0 tarseq_load

.control
set num_threads=1
set filetype=binary
{benchrun.wrap(" ".join(("save time v(outp) v(outn)",) + tuple(saves)))}
tran 10p {stop:.4f}n 0 {MAX_STEP}
rusage all
write {raw}.raw
.endc
.end
"""


# The bias reference and the array's source rail, both inside the generated core
BOUNCE_SAVES = ("v(xsteer.avss_bias)", "v(xsteer.avss_array)")


def bounce_uv(raw, times, windows):
    """Largest move of the voltage between the bias reference and the array's source rail
    from its value at the start of each window (ns), in uV. The static grid drop between
    the two is left out."""
    gap = raw[BOUNCE_SAVES[0]] - raw[BOUNCE_SAVES[1]]
    moves = []
    for start, stop in windows:
        inside = (times >= start) & (times <= stop)
        if not inside.any():
            raise BenchError(f"no time point between {start:g} and {stop:g} ns for the bounce")
        moves.append(np.max(np.abs(gap[inside] - np.interp(start, times, gap))))
    return float(max(moves)) * 1e6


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
    return parameters(found, vdd), trim_sequence(found), sentinel(found["held"])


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

