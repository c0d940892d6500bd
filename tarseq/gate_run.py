"""Whole-circuit gate run: every cell's switch-gate waveforms from a few CLK cycles on transistors."""

from dataclasses import dataclass

from tarseq import benchrun, function_plan, gates, model_blocks
from tarseq.benchrun import BenchError

PERIOD = gates.PERIOD
FIRST_EDGE = 5.0          # ns, first CLK rise
TAIL = 7.0                # ns simulated after the last edge, at least


@dataclass(frozen=True)
class Setup:
    pattern: tuple = (0, 0, 1, 0)     # T and B before each CLK rise: every cell set off, then on and off
    taken: tuple = (2, 3)             # rises whose on and off waveforms are kept
    reltol: str | None = "1e-3"       # None keeps the corner's own
    window: tuple = gates.WINDOW      # ns kept around each taken rise
    tolerance: float = gates.TOLERANCE

    def check(self):
        on, off = self.taken
        if not (0 < on < len(self.pattern) and 0 < off < len(self.pattern)):
            raise BenchError(f"rises {self.taken} are not inside the pattern {self.pattern}")
        if (self.pattern[on - 1], self.pattern[on], self.pattern[off - 1], self.pattern[off]) != (0, 1, 1, 0):
            raise BenchError(f"rises {self.taken} of the pattern {self.pattern} do not switch on and then off")
        if self.window[1] >= PERIOD:
            raise BenchError(f"a window to {self.window[1]} ns after the edge reaches the next CLK rise")


DYNAMICS = Setup()


def deck(header, netlist, setup=DYNAMICS):
    """The whole converter with T and B driven straight, every cell switching together.

    The decoder's outputs change 0.2 ns after the falling CLK edge through 300 ohm, as
    the co-simulated decoder's do, and the drivers retime them on the next rise."""
    setup.check()
    rises = [FIRST_EDGE + PERIOD * k for k in range(len(setup.pattern))]
    plan = function_plan.Plan(clk_rises=rises)
    points = ["0 0"]
    for rise, level in zip(rises, setup.pattern):
        change = rise - PERIOD / 2 + 0.2
        value = "{dvdd}" if level else "0"
        if change > 0:
            points.append(f"{change:.3f}n {points[-1].split()[1]}")
            points.append(f"{change + 0.1:.3f}n {value}")
    data = benchrun.wrap(f"vdata data 0 pwl({' '.join(points)})")
    inputs = [f"t{unit}" for unit in range(gates.UNITS)] + [f"b{bit}" for bit in range(gates.LSB_BITS)]
    feeds = "\n".join(f"rd{name} data {name} 300" for name in inputs)
    saves = " ".join(f"v(xcore.{positive}) v(xcore.{negative})"
                     for positive, negative in (gates.port_names(cell) for cell in range(gates.CELLS)))
    stop = rises[-1] + max(TAIL, setup.window[1] + 0.5)
    option = f".option reltol={setup.reltol}\n" if setup.reltol else ""
    return f"""whole circuit, gate waveforms
.include {header}
{option}.include {netlist}
.include {benchrun.ROOT}/spice/tarseq_core.spice
{function_plan.clock_source(plan)}
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2
{data}
{feeds}
{benchrun.wrap(f"xcore {' '.join(inputs)} clk iref outp outn avdd dvdd 0 0 tarseq_core")}

.control
set num_threads=1
{benchrun.wrap("save time v(clk) v(outp) v(outn) " + saves)}
tran 10p {stop:g}n 0 50p
rusage all
set filetype=binary
write sweep.raw
.endc
.end
"""


def drive(raw, dvdd, setup=DYNAMICS):
    """Every cell's on and off edges from the gate run."""
    times = raw["time"] * 1e9
    edges = model_blocks.rising_edges(times, raw["v(clk)"], dvdd)
    if edges.size != len(setup.pattern):
        raise BenchError(f"the gate run shows {edges.size} CLK rises, expected {len(setup.pattern)}")
    on_edge, off_edge = (edges[k] for k in setup.taken)
    on, off = [], []
    for cell in range(gates.CELLS):
        positive, negative = gates.port_names(cell)
        swp, swn = raw[f"v(xcore.{positive})"], raw[f"v(xcore.{negative})"]
        on.append(gates.cut(times, swp, swn, on_edge, setup.window, setup.tolerance))
        off.append(gates.cut(times, swp, swn, off_edge, setup.window, setup.tolerance))
    found = gates.GateDrive(on=on, off=off)
    for cell in range(gates.CELLS):
        if found.on[cell].end()[0] < found.on[cell].end()[1] or found.off[cell].end()[0] > found.off[cell].end()[1]:
            raise BenchError(f"cell {cell} did not switch in the gate run")
    return found


def run(folder, header, netlist, dvdd, setup=DYNAMICS):
    raw = benchrun.simulate(folder, "gates", deck(header, netlist, setup), minutes=40)
    return drive(raw, dvdd, setup)
