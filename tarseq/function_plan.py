"""Stimulus and expectations of the function bench.

The code run loads a table through the serial port and plays a code sequence at 100 MS/s;
its first cycles are full-scale steps for the power figure. The settling run makes two
separate full-scale steps on the steering core, each followed by a rest with no edge.
"""

from dataclasses import dataclass, field

from tarseq.afps import serial_bits
from tarseq.benchrun import vector_text

PERIOD = 10.0          # ns, 100 MHz
EDGE = 0.1             # ns, 10-90 of every bench edge
SCLK_PERIOD = 2.0      # ns, digital only
REST = 100.0           # ns without an edge after each settling step
SETTLING_START = 5.0   # ns, first edge of the settling run
LOAD_CYCLES = 13       # TABLE_OK is valid 13 cycles after SLOAD rises
POWER_STEPS = 5        # full-scale steps at the start of the code sequence
UNITS = 63

CODES = [0, 1023, 0, 1023, 0, 1023, 0, 15, 16, 31, 32, 255, 256, 511, 512, 767, 768, 1007, 1008, 341, 682, 1023, 0]


def ranks():
    """A non-trivial permutation of 1..63: rank(u) = (37 u mod 63) + 1."""
    return [(37 * unit) % UNITS + 1 for unit in range(UNITS)]


def unit_on(code, rank):
    return (code >> 4) >= rank


@dataclass
class Plan:
    clk_rises: list = field(default_factory=list)       # ns, analog CLK
    reset_rises: list = field(default_factory=list)     # ns, the decoder's clock alone after reset
    window_rises: list = field(default_factory=list)    # ns, the decoder's clock alone in the table check
    code_changes: list = field(default_factory=list)    # (ns, code)
    rst_release: float = 2.0
    sdi: list = field(default_factory=list)             # (ns, bit)
    sclk_rises: list = field(default_factory=list)
    sload_rise: float | None = None                   # ns, None for no load
    samples: list = field(default_factory=list)         # (ns, code) settled level checks
    steps: list = field(default_factory=list)           # (edge ns, rest end ns, direction)
    power_window: tuple = (0.0, 0.0)
    stop: float = 0.0


def _reset(plan, cycles):
    """Clock cycles after reset: the first on CLK, which sets every driver's latches from
    the decoder's zero outputs, the others on the decoder's clock alone, which releases
    its reset synchroniser. The drivers then have nothing to retime until the codes."""
    time = 5.0
    for cycle in range(cycles):
        (plan.reset_rises if cycle else plan.clk_rises).append(time)
        time += PERIOD
    return time


def build():
    plan = Plan()

    # Reset, then four clock cycles before the first SCLK edge
    time = _reset(plan, 4)

    # Serial load with CLK stopped. Every digital event is a time point of the whole
    # circuit, so each bit is set at the SCLK fall before its rise.
    for index, bit in enumerate(serial_bits(ranks())):
        rise = time + SCLK_PERIOD / 2 - 0.5
        plan.sdi.append((rise - SCLK_PERIOD / 2 if index else time, bit))
        plan.sclk_rises.append(rise)
        time += SCLK_PERIOD
    plan.sload_rise = time + 5.0
    time = plan.sload_rise + 5.0

    # Check window: the decoder's clock runs digitally with CLK held low. The code stays
    # at 0 from reset, so the drivers have nothing to retime, and the stopped clock tree
    # saves about a quarter of the run's time points.
    for _ in range(LOAD_CYCLES):
        plan.window_rises.append(time)
        time += PERIOD

    # Codes, one a cycle: registered at rise n, out just after rise n+1, sampled at rise n+2
    first = len(plan.clk_rises)
    for index, code in enumerate(CODES):
        plan.code_changes.append((time - PERIOD / 2, code))
        plan.clk_rises.append(time)
        plan.samples.append((time + 2 * PERIOD, code))
        time += PERIOD
    for _ in range(2):
        plan.clk_rises.append(time)
        time += PERIOD
    plan.stop = time

    # The output steps by full scale just after rises first+2 .. first+POWER_STEPS+1
    start = plan.clk_rises[first + 2] - 1.0
    plan.power_window = (start, start + POWER_STEPS * PERIOD)
    return plan


def build_settling():
    """Full-scale steps up and down from code 0, each edge given as (ns, code after it)."""
    plan = Plan()
    time = SETTLING_START
    for code in (1023, 0):
        plan.code_changes.append((time, code))
        plan.steps.append((time, time + REST, "rising" if code else "falling"))
        time += REST
    plan.stop = time
    return plan


def expected_cells(code):
    table = ranks()
    msb = [unit_on(code, table[unit]) for unit in range(UNITS)]
    return msb + [bool(code >> bit & 1) for bit in range(4)]


def clock_source(plan):
    edge = EDGE / 0.8
    points = [(0.0, "0")]
    for rise in plan.clk_rises:
        points += [(rise - edge / 2, "0"), (rise + edge / 2, "{dvdd}")]
        points += [(rise + PERIOD / 2 - edge / 2, "{dvdd}"), (rise + PERIOD / 2 + edge / 2, "0")]
    lines = ["vclk clk_src 0 pwl("]
    line = "+"
    for time, value in points:
        word = f" {time:.4f}n {value}"
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += word
    lines.append(line + ")")
    lines.append("rsrc_clk clk_src clk 50")
    return "\n".join(lines)


VECTOR_PINS = ["clk", "rst_n", "sclk", "sdi", "sload"] + [f"code{bit}" for bit in range(10)]


def vectors(plan):
    """d_source lines: time, then the window clock, rst_n sclk sdi sload code0..code9."""
    events = {0.0: {pin: 0 for pin in VECTOR_PINS}}

    def change(time, pin, bit):
        events.setdefault(round(time, 4), {})[pin] = bit
    change(plan.rst_release, "rst_n", 1)
    for rise in plan.reset_rises + plan.window_rises:
        change(rise, "clk", 1)
        change(rise + PERIOD / 2, "clk", 0)
    for time, bit in plan.sdi:
        change(time, "sdi", bit)
    for rise in plan.sclk_rises:
        change(rise, "sclk", 1)
        change(rise + SCLK_PERIOD / 2, "sclk", 0)
    if plan.sload_rise is not None:
        change(plan.sload_rise, "sload", 1)
    for time, code in plan.code_changes:
        for bit in range(10):
            change(time, f"code{bit}", code >> bit & 1)
    return vector_text(events, VECTOR_PINS)
