"""Switch-gate waveforms of the cells, and the gate sources that replay them on the steering core."""

from dataclasses import dataclass

import numpy as np

UNITS = 63
LSB_BITS = 4
CELLS = UNITS + LSB_BITS
PERIOD = 10.0           # ns
WINDOW = (-0.5, 6.0)    # ns of an edge's waveform kept around its CLK edge
TOLERANCE = 1e-3        # V, largest error of the simplified waveform
HOLD = 1e6              # ns from a waveform's last point to the point that holds its level


class GateError(ValueError):
    pass


def port_names(cell):
    """SWP and SWN nodes of a cell on the steering instance: units first, then LSB bits."""
    if cell < UNITS:
        return f"swp{cell}", f"swn{cell}"
    return f"swpl{cell - UNITS}", f"swnl{cell - UNITS}"


@dataclass
class Edge:
    """One switching of one cell, in ns after the CLK rising edge that retimes it."""
    times: np.ndarray
    swp: np.ndarray
    swn: np.ndarray

    def crossing(self):
        """Time at which SWP and SWN cross, and the level there."""
        difference = self.swp - self.swn
        # A point exactly on the crossing counts with the side below it
        above = difference > 0
        change = np.flatnonzero(above[1:] != above[:-1])
        if change.size == 0:
            raise GateError("the gates do not cross")
        k = change[0]
        fraction = difference[k] / (difference[k] - difference[k + 1])
        time = self.times[k] + fraction * (self.times[k + 1] - self.times[k])
        level = self.swp[k] + fraction * (self.swp[k + 1] - self.swp[k])
        return float(time), float(level)

    def slopes(self):
        """Largest slew of SWP and SWN, in V/ns, each with its sign."""
        def steepest(values):
            rate = np.diff(values) / np.diff(self.times)
            return float(rate[np.argmax(np.abs(rate))])
        return steepest(self.swp), steepest(self.swn)

    def start(self):
        return float(self.swp[0]), float(self.swn[0])

    def end(self):
        return float(self.swp[-1]), float(self.swn[-1])


def _simplify(times, values, tolerance):
    """Indices of a piecewise-linear path through the points within a tolerance."""
    keep = [0]
    anchor = 0
    for k in range(2, len(times)):
        span = times[anchor:k + 1]
        line = values[anchor] + (values[k] - values[anchor]) * (span - times[anchor]) / (times[k] - times[anchor])
        if np.max(np.abs(values[anchor:k + 1] - line)) > tolerance:
            anchor = k - 1
            keep.append(anchor)
    keep.append(len(times) - 1)
    return np.array(sorted(set(keep)))


def cut(times, swp, swn, edge, window=WINDOW, tolerance=TOLERANCE):
    """The part of a cell's gate waveforms around one CLK edge, as an Edge with few points."""
    start, stop = edge + window[0], edge + window[1]
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    p = np.interp(grid, times, swp)
    n = np.interp(grid, times, swn)
    keep = np.union1d(_simplify(grid, p, tolerance), _simplify(grid, n, tolerance))
    return Edge(times=grid[keep] - edge, swp=p[keep], swn=n[keep])


@dataclass
class GateDrive:
    """An on edge and an off edge for every cell: 63 units, then LSB bits 0 to 3."""
    on: list
    off: list

    def __post_init__(self):
        if len(self.on) != CELLS or len(self.off) != CELLS:
            raise GateError(f"a gate drive needs {CELLS} on and off edges")

    def crossings(self):
        """Crossing times of every cell's on and off edge, ns after the CLK edge."""
        return (np.array([edge.crossing()[0] for edge in self.on]),
                np.array([edge.crossing()[0] for edge in self.off]))

    def levels(self, cell, state):
        """Settled SWP and SWN of a cell that is on or off."""
        return self.on[cell].end() if state else self.off[cell].end()

    def waveform(self, cell, states, edges):
        """PWL points of one cell's SWP and SWN.

        states holds the cell's state before the first edge and after each edge, and
        edges the CLK rising edges in ns. An edge's waveform is cut short where the
        next switching of the same cell begins."""
        if len(states) != len(edges) + 1:
            raise GateError("states need one entry more than edges")
        swp, swn = self.levels(cell, states[0])
        points = [(0.0, swp, swn)]
        for index, time in enumerate(edges):
            if states[index + 1] == states[index]:
                continue
            edge = self.on[cell] if states[index + 1] else self.off[cell]
            later = [edges[k] for k in range(index + 1, len(edges)) if states[k + 1] != states[k]]
            limit = later[0] + WINDOW[0] if later else np.inf
            for offset, p, n in zip(edge.times, edge.swp, edge.swn):
                at = time + offset
                if at <= points[-1][0]:
                    continue
                if at >= limit:
                    break
                points.append((at, p, n))
        return points

    def sources(self, states, edges):
        """ngspice sources of every cell's SWP and SWN.

        states is an array of shape (len(edges) + 1, CELLS): the cells' states before
        the first edge and after each one. The sources are behavioural, because every
        corner of an independent PWL source is a breakpoint, and the fifty or so at each
        edge made a tone take three times the time points."""
        states = np.asarray(states, dtype=bool)
        if states.shape != (len(edges) + 1, CELLS):
            raise GateError(f"states must have shape ({len(edges) + 1}, {CELLS})")
        lines = []
        for cell in range(CELLS):
            points = self.waveform(cell, states[:, cell], edges)
            positive, negative = port_names(cell)
            for node, column in ((positive, 1), (negative, 2)):
                if len(points) == 1:
                    lines.append(f"bg{node} {node} 0 v = {points[0][column]:.5f}")
                    continue
                # pwl() in an expression carries its last slope on past its last point, so a
                # second point far out holds the last level.
                last = points[-1]
                held = points + [(last[0] + HOLD, last[1], last[2])]
                words = [f"{point[0] * 1e-9:.9e}, {point[column]:.5f}," for point in held]
                words[-1] = words[-1].rstrip(",")
                lines.append(_expression_lines(f"bg{node} {node} 0 v = pwl(time,", words))
        return "\n".join(lines)


def _expression_lines(start, words, width=100):
    lines, line = [], start
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line + ")")
    return "\n".join(lines)


def uniform(on, off):
    """Every cell driven by the same on and off edges."""
    return GateDrive(on=[on] * CELLS, off=[off] * CELLS)


def cell_states(codes, ranks):
    """Cell states for each code: unit u is on when the MSB code reaches its rank."""
    codes = np.asarray(codes, dtype=int)
    ranks = np.asarray(ranks, dtype=int)
    if ranks.shape != (UNITS,):
        raise GateError(f"a table has {UNITS} ranks")
    units = (codes[:, None] >> 4) >= ranks[None, :]
    bits = (codes[:, None] >> np.arange(LSB_BITS)[None, :]) & 1
    return np.concatenate([units, bits.astype(bool)], axis=1)
