"""Generates the datasheet's plots and characteristics table from one sign-off run."""

import argparse
import csv
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tarseq import function_plan, measure, rawfile

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "tarseq.toml"
OUTPUT = ROOT / "doc" / "datasheet"
CORNERS = ["tt", "slow_cold", "fast_hot"]
SETTLED_WINDOW = 20.0   # ns averaged at the end of each rest, as in the function bench
SETTLING_SPAN = 12.0    # ns plotted after the edge
PLOT_SIZE = (6.0, 3.5)  # in, at 100 dpi
SPECTRUM_FLOOR = -140.0  # dBc

# Parameter names by figure. A row without one takes the start of its about text.
PARAMETERS = {
    "function.code_errors": "Code errors of the whole circuit",
    "linearity.inl_lsb": "INL after programming",
    "linearity.inl_natural_lsb": "INL in the natural order",
    "linearity.dnl_lsb": "DNL after programming",
    "full_scale.full_scale_ma": "Full-scale output current, untrimmed",
    "output_resistance.rout_mohm": "Output resistance at full scale",
    "function.settle_ns": "Settling of a full-scale step to 0.5 LSB",
    "function.power_mw": "Power at 100 MS/s, full-scale steps",
    "model_agreement.inl_difference_lsb": "Model INL against transistor INL",
    "spectrum.sfdr_dbc": "SFDR, tone near 5 MHz at 100 MS/s",
    "decoder.failures": "Decoder testbench failures",
    "decoder.unknown_outputs": "Decoder outputs unknown after reset",
    "decoder_flow.setup_slack_ns": "Decoder setup slack",
    "decoder_flow.hold_slack_ns": "Decoder hold slack",
    "decoder_flow.route_violations": "Decoder routing violations",
    "stress.lv_settled_v": "Largest settled voltage on an lv device",
    "stress.lv_peak_v": "Largest instantaneous voltage on an lv device",
    "stress.hv_settled_v": "Largest settled voltage on an hv device",
    "dynamics.residual_spur_dbc": "Residual spur of a tone near 5 MHz on transistors",
    "dynamics.model_residual_margin_db": "Model residual spur less the transistors'",
}

# What each bench simulates. "Drawn core" is the five drawn blocks (MSB sources and
# switches, LSB array, bias, loads) from their extracted layouts, with the drivers and
# the clock block as schematics.
SOURCES = {
    "function": "drawn core",
    "linearity": "drawn core",
    "full_scale": "drawn core",
    "output_resistance": "drawn core",
    "stress": "schematic",
    "model_agreement": "model against drawn core",
    "spectrum": "model",
    "decoder": "logic (RTL)",
    "decoder_flow": "routed decoder",
    "dynamics": "drawn core and model",
}

# Logic rows are run once at tt, which stands for no corner or for the flow's own corners
LOGIC_CONDITIONS = {
    "decoder": "Icarus Verilog, no corner",
    "decoder_flow": "the flow's slow and fast Liberty corners, 5 % derate",
}

UNITS = {"Mohm": "MΩ"}


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str
    source: str
    corners: tuple = ()    # every corner when empty


# Figures printed beside the rows, from the benches' logs
PRINTED = [
    Figure("function", "power_mw", "Power at 100 MS/s, full-scale steps", "mW", "drawn core and decoder"),
    Figure("function", "power_analog_mw", "AVDD part of the power", "mW", "drawn core"),
    Figure("function", "power_decoder_mw", "DVDD part of the power (decoder, typical Liberty)", "mW",
           "synthesised decoder"),
    Figure("function", "lsb_mv", "Differential LSB of the settling run", "mV", "drawn core"),
    Figure("function", "bounce_uv", "Largest move of the bias's ground against the array's sources in the settling run",
           "µV", "drawn core"),
    Figure("full_scale", "source_margin_v", "Unit source VDS − VDsat, worst unit", "V", "drawn core"),
    Figure("full_scale", "lsb_weight_error_pct", "LSB cell weight error against the mean MSB unit, worst cell", "%",
           "drawn core"),
    Figure("full_scale", "avss_drop_mv", "Drop on the source array's AVSS return", "mV", "drawn core"),
    Figure("spectrum", "model_on_delay_ns", "Model on delay of the units from the CLK edge", "ns", "drawn core"),
    Figure("spectrum", "model_off_delay_ns", "Model off delay of the units from the CLK edge", "ns", "drawn core"),
    Figure("spectrum", "model_on_tau_ns", "Model on time constant of the units", "ns", "drawn core"),
    Figure("spectrum", "model_off_tau_ns", "Model off time constant of the units", "ns", "drawn core"),
    *(Figure("dynamics", name, label, unit, source, ("tt",)) for name, label, unit, source in [
        ("sfdr_dbc", "SFDR of the tone on transistors, sample 1", "dBc", "drawn core"),
        ("ideal_sfdr_dbc", "SFDR of ideal 10-bit levels of the same codes", "dBc", "ideal levels"),
        ("model_sfdr_dbc", "SFDR of the model on the same codes", "dBc", "model"),
        ("tone_mhz", "Tone frequency of the transistor run", "MHz", "drawn core"),
        ("carry_511_up_settle_ns", "Settling of the 511 to 512 carry to 0.5 LSB", "ns", "drawn core"),
        ("carry_511_up_glitch_pvs", "Glitch impulse of the 511 to 512 carry", "pV·s", "drawn core"),
        ("carry_511_down_glitch_pvs", "Glitch impulse of the 512 to 511 carry", "pV·s", "drawn core"),
        ("carry_15_up_glitch_pvs", "Glitch impulse of the 15 to 16 carry", "pV·s", "drawn core"),
        ("carry_15_down_glitch_pvs", "Glitch impulse of the 16 to 15 carry", "pV·s", "drawn core"),
    ]),
]


class DatasheetError(RuntimeError):
    pass


# Run values

@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    at: tuple          # (key, text) pairs, such as (("vdd", "3.0"),)
    value: float
    unit: str
    netlist: str

    @property
    def folder(self):
        name = self.corner
        if self.sample is not None:
            name += f"_sample_{self.sample}"
        for key, text in self.at:
            name += f"_{key}_{text}"
        return name

    @property
    def where(self):
        words = [self.corner] + ([f"sample {self.sample}"] if self.sample is not None else [])
        return " ".join(words + [f"{key}={text}" for key, text in self.at])


def parse_where(text):
    """Corner, sample and fixed conditions of a values.csv "where" field (e.g. "tt sample 3")."""
    words = text.split()
    if not words or words[0] not in CORNERS:
        raise DatasheetError(f"where {text!r}: no known corner")
    sample, at, index = None, [], 1
    if len(words) > 2 and words[1] == "sample":
        if not words[2].isdigit():
            raise DatasheetError(f"where {text!r}: sample is not a number")
        sample, index = int(words[2]), 3
    for word in words[index:]:
        key, equals, setting = word.partition("=")
        if not equals or not key or not setting:
            raise DatasheetError(f"where {text!r}: cannot read {word!r}")
        at.append((key, setting))
    return words[0], sample, tuple(at)


def read_values(path):
    """Every row of a run's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            lines = list(reader)
            fields = set(reader.fieldnames or [])
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    missing = {"row", "where", "value", "unit", "netlist"} - fields
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
    values = []
    for number, line in enumerate(lines, 2):
        if None in line or None in line.values():
            raise DatasheetError(f"{path}:{number}: wrong number of fields")
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not a number") from None
        if not np.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {line['value']!r} is not finite")
        try:
            corner, sample, at = parse_where(line["where"])
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        values.append(Value(line["row"].strip(), corner, sample, at, value, line["unit"].strip(),
                            line["netlist"].strip()))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def worst_sample(values, row="inl"):
    """The value of a row with the largest figure among its mismatch samples."""
    candidates = [value for value in values if value.row == row and value.sample is not None]
    if not candidates:
        raise DatasheetError(f"values: no sample of row {row}")
    return max(candidates, key=lambda value: value.value)


# Rows of the configuration

def read_config(path=CONFIG):
    """Corners and rows of a configuration, those of its included files first."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    corners, rows = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(ROOT / include)
        corners += more_corners
        rows += more_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        return "none"
    return f"{text} (stretch)" if spec.get("stretch") else text


# Characteristics

@dataclass
class Line:
    figure: str
    rows: list = field(default_factory=list)     # the configuration's row tables
    values: dict = field(default_factory=dict)   # where -> Value

    @property
    def bench(self):
        return self.figure.split(".")[0]


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def gather(rows, values):
    """One line a figure, joining rows that judge the same figure (such as inl and inl_stretch)."""
    lines, by_row = {}, {}
    for spec in rows:
        if "figure" not in spec or "name" not in spec:
            raise DatasheetError(f"configuration row {spec.get('name', '?')} has no name or figure")
        line = lines.setdefault(spec["figure"], Line(spec["figure"]))
        line.rows.append(spec)
        by_row[spec["name"]] = line
    for value in values:
        if value.row not in by_row:
            raise DatasheetError(f"values: row {value.row} is not in the configuration")
        line = by_row[value.row]
        known = line.values.setdefault(value.where, value)
        if known.value != value.value:
            raise DatasheetError(f"values: rows {known.row} and {value.row} differ at {value.where}")
    for line in lines.values():
        if line.bench not in SOURCES:
            raise DatasheetError(f"no source known for bench {line.bench}")
    return list(lines.values())


def summary(line):
    """Min, typical and max of a line, as numbers or None. Typical is the tt value or the
    median of the tt samples, and a line measured at one point gives its typical alone."""
    found = list(line.values.values())
    if not found:
        return None, None, None
    numbers = [value.value for value in found]
    typical = [value.value for value in found if value.corner == "tt"]
    middle = statistics.median(typical) if typical else None
    if len(found) == 1:
        return None, found[0].value, None
    return min(numbers), middle, max(numbers)


def conditions(line):
    found = list(line.values.values())
    if not found:
        return ""
    if line.bench in LOGIC_CONDITIONS:
        return LOGIC_CONDITIONS[line.bench]
    corners = [corner for corner in CORNERS if any(value.corner == corner for value in found)]
    counts = {corner: len({value.sample for value in found if value.corner == corner and value.sample is not None})
              for corner in corners}
    text = ", ".join(corners)
    if len(set(counts.values())) > 1:
        text = ", ".join(f"{corner} ({counts[corner]} samples)" for corner in corners)
    elif counts[corners[0]]:
        count = counts[corners[0]]
        text += f", {count} sample{'s' if count > 1 else ''}" + (" each" if len(corners) > 1 else "")
    for key, setting in sorted({pair for value in found for pair in value.at}):
        text += f", AVDD {setting} V" if key == "vdd" else f", {key} {setting}"
    return text


def parameter(line):
    name = PARAMETERS.get(line.figure)
    if name is None:
        about = line.rows[0].get("about", line.figure)
        name = about.split(",")[0]
        name = name[:1].upper() + name[1:]
    return f"{name} ({', '.join(spec['name'] for spec in line.rows)})"


def unit_of(line):
    units = {value.unit for value in line.values.values()} or {line.rows[0].get("unit", "")}
    if len(units) > 1:
        raise DatasheetError(f"figure {line.figure} comes in units {', '.join(sorted(units))}")
    unit = units.pop() or line.rows[0].get("unit", "")
    return UNITS.get(unit, unit)


def limits(line):
    texts = []
    for spec in line.rows:
        text = limit_text(spec)
        if text not in texts:
            texts.append(text)
    return ", ".join(texts)


def cell(text):
    # A cell of punctuation alone (such as %) would read as a section underline
    text = str(text)
    if text and all(not character.isalnum() and not character.isspace() for character in text):
        text = "\\" + text
    return f" {text}" if text else ""


def list_table(title, header, rows, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for cells in [header] + rows:
        out.append(f"   * -{cell(cells[0])}")
        out += [f"     -{cell(text)}" for text in cells[1:]]
    return out + [""]


def volts(value):
    return f"{value:.1f} V" if round(value, 1) == value else f"{value:g} V"


def corner_table(corners):
    rows = []
    for corner in corners:
        params = corner.get("params", {})
        passives = corner.get("res", "typical")
        rows.append([corner["name"], corner["process"], volts(corner["vdd"]),
                     volts(params["dvdd"]) if "dvdd" in params else "", f"{corner['temp']:g} C".replace("-", "−"),
                     passives])
    return list_table("Corners", ["Corner", "Process", "AVDD", "DVDD", "Temperature", "Passives"], rows)


def characteristics_table(lines):
    rows = []
    for line in lines:
        low, typical, high = summary(line)
        cells = ["" if value is None else number(value) for value in (low, typical, high)]
        if not line.values:
            cells = ["", "not measured", ""]
        rows.append([parameter(line), *cells, unit_of(line), limits(line), conditions(line), SOURCES[line.bench]])
    return list_table("Electrical characteristics",
                      ["Parameter (row)", "Min", "Typ", "Max", "Unit", "Limit", "Conditions", "Source"],
                      rows, widths=[30, 8, 8, 8, 6, 12, 18, 12])


# Printed figures

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def log_figure(folder, name):
    """A "name = value" figure of one run's log (command.log of a command bench, run.log of a deck)."""
    log = folder / "command.log"
    if not log.exists():
        log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {folder}/command.log or run.log: {error.strerror}") from None
    found = None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                found = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{log}: {line.strip()!r} is not a number") from None
    if found is None:
        raise DatasheetError(f"{log}: no line '{name} = value'")
    return found


def bench_folders(run, bench, corner):
    base = run / "spec" / bench
    pattern = re.compile(rf"^{re.escape(corner)}(_sample_\d+)?$")
    folders = sorted(path for path in base.glob(f"{corner}*") if path.is_dir() and pattern.match(path.name))
    if not folders:
        raise DatasheetError(f"no run of bench {bench} at {corner} in {base}")
    return folders


def printed_figures(run, figures=PRINTED):
    """Each figure at each corner, one value a run (a run a sample where the bench has samples)."""
    return [(figure, {corner: [log_figure(folder, figure.name) for folder in bench_folders(run, figure.bench, corner)]
                      for corner in figure.corners or CORNERS})
            for figure in figures]


def spread(numbers):
    low, high = number(min(numbers)), number(max(numbers))
    return low if low == high else f"{low} to {high}"


def printed_table(table):
    rows = []
    for figure, found in table:
        label = f"{figure.label} ({figure.bench}.{figure.name})"
        count = max(len(numbers) for numbers in found.values())
        if count > 1:
            label += f", range of {count} samples"
        rows.append([label, *(spread(found[corner]) if corner in found else "" for corner in CORNERS), figure.unit,
                     figure.source])
    return list_table("Figures printed beside the rows", ["Figure", *CORNERS, "Unit", "Source"], rows,
                      widths=[36, 11, 11, 11, 6, 15])


def characteristics(run, values, corners, rows):
    """Text of characteristics.rst."""
    lines = gather(rows, values)
    figures = printed_figures(run)
    text = [f".. Generated by python3 -m tarseq.datasheet from {shown(run)}. Edit the script, not this file.", ""]
    text += corner_table([corner for corner in corners if corner["name"] in CORNERS])
    text += characteristics_table(lines)
    text += printed_table(figures)
    return "\n".join(text)


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# Plots

def read_columns(path, columns):
    """Named columns of a CSV file with a header line, as float arrays."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            lines = list(reader)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    if header is None or any(name not in header for name in columns):
        raise DatasheetError(f"{path}: header lacks {', '.join(name for name in columns if name not in (header or []))}")
    if not lines:
        raise DatasheetError(f"{path}: no data")
    try:
        data = np.array([[float(line[header.index(name)]) for name in columns] for line in lines])
    except (ValueError, IndexError):
        raise DatasheetError(f"{path}: a line is short or not numeric") from None
    return {name: data[:, index] for index, name in enumerate(columns)}


def step_errors(raw, steps):
    """Error of each full-scale step in LSB of the rested span, against time from its edge."""
    times = raw["time"] * 1e9
    level = raw["v(outn)"] - raw["v(outp)"]
    rests = {direction: rawfile.mean_over(times, level, end - SETTLED_WINDOW, end) for _, end, direction in steps}
    if set(rests) != {"rising", "falling"}:
        raise DatasheetError("the settling plan lacks a rising or a falling step")
    lsb = (rests["rising"] - rests["falling"]) / (measure.CODES - 1)
    if not lsb > 0:
        raise DatasheetError("the rested span is not positive")
    curves = {}
    for edge, end, direction in steps:
        window = (times >= edge) & (times <= edge + SETTLING_SPAN)
        settle = measure.settling_time(times, level, edge, rests[direction], lsb, stop=end)
        curves[direction] = (times[window] - edge, (level[window] - rests[direction]) / lsb, settle)
    return curves


def plot_data(run, worst):
    """Everything that the plots show, read before any file is written."""
    spec = run / "spec"
    data = {"worst": worst}
    path = spec / "linearity" / worst.folder / "curves.csv"
    data["linearity"] = read_columns(path, ["code", "inl_natural_lsb", "dnl_natural_lsb", "inl_lsb", "dnl_lsb"])
    if not np.array_equal(data["linearity"]["code"], np.arange(measure.CODES)):
        raise DatasheetError(f"{path}: the codes are not 0 to {measure.CODES - 1}")

    steps = function_plan.build_settling().steps
    data["settling"] = {}
    for corner in CORNERS:
        path = spec / "function" / corner / "settling.raw"
        raw = rawfile.read(path)
        for name in ("time", "v(outp)", "v(outn)"):
            if name not in raw:
                raise DatasheetError(f"{path}: no vector {name}")
        data["settling"][corner] = step_errors(raw, steps)

    folder = spec / "spectrum" / "tt_sample_1"
    data["spectrum"] = read_columns(folder / "spectrum.csv", ["frequency_mhz", "level_dbc"])
    for name in ("sfdr_dbc", "tone_mhz", "spur_mhz"):
        data[name] = log_figure(folder, name)

    path = spec / "model_agreement" / "tt_sample_1" / "inl.csv"
    data["agreement"] = read_columns(path, ["code", "transistor_inl_lsb", "model_inl_lsb"])
    codes = data["agreement"]["code"]
    if codes[0] != 0 or codes[-1] != measure.CODES - 1 or np.any(np.diff(codes) <= 0):
        raise DatasheetError(f"{path}: the codes do not rise from 0 to {measure.CODES - 1}")
    return data


def draw(data, limits_by_row, output):
    # Imported here, so that the table and its tests need no matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "#1f77b4", "slow_cold": "#2ca02c", "fast_hot": "#d62728"}
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(output / name, dpi=100)
        plt.close(figure)

    # Linearity of the worst sample
    curves, worst = data["linearity"], data["worst"]
    codes = curves["code"]
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for axes, kind in ((inl_axes, "inl"), (dnl_axes, "dnl")):
        # Code 0 has no step, so DNL starts at code 1
        first = 0 if kind == "inl" else 1
        axes.plot(codes[first:], curves[f"{kind}_natural_lsb"][first:], color="0.6", linewidth=0.6,
                  label="natural order")
        axes.plot(codes[first:], curves[f"{kind}_lsb"][first:], color="#1f77b4", linewidth=0.6,
                  label="after programming")
        if kind in limits_by_row:
            for sign in (1, -1):
                axes.axhline(sign * limits_by_row[kind], color="#d62728", linewidth=0.6, linestyle="--")
        axes.set_ylabel(f"{kind.upper()} (LSB)")
    inl_axes.legend(loc="upper right", fontsize=7, ncol=2)
    inl_axes.set_title(f"Static linearity, drawn core, {worst.where} (largest INL of the run)")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, codes[-1])
    save(figure, "linearity.png")

    # Full-scale steps
    figure, axes_pair = plt.subplots(1, 2, figsize=PLOT_SIZE, sharey=True)
    for corner, curves in data["settling"].items():
        for axes, direction in zip(axes_pair, ("rising", "falling")):
            since, error, settle = curves[direction]
            axes.plot(since, error, color=colours[corner], linewidth=0.8, label=f"{corner}, {settle:.2f} ns")
    for axes, direction in zip(axes_pair, ("rising", "falling")):
        axes.axhspan(-0.5, 0.5, color="0.85", zorder=0)
        axes.set_xlim(0, SETTLING_SPAN)
        axes.set_ylim(-4, 4)
        axes.set_title(f"{direction} step")
        axes.set_xlabel("time from the CLK edge (ns)")
        axes.legend(loc="upper right", fontsize=7)
    axes_pair[0].set_ylabel("error (LSB)")
    figure.suptitle("Full-scale steps of the whole circuit, drawn core, 0.5 LSB band shaded", fontsize=8)
    save(figure, "settling.png")

    # Spectrum of the model
    # Bins at the numerical floor (near -270 dBc) are drawn at the bottom of the axis
    spectrum = data["spectrum"]
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    axes.vlines(spectrum["frequency_mhz"], SPECTRUM_FLOOR, np.maximum(spectrum["level_dbc"], SPECTRUM_FLOOR),
                color="#1f77b4", linewidth=0.6)
    spur = int(np.argmin(np.abs(spectrum["frequency_mhz"] - data["spur_mhz"])))
    axes.plot(spectrum["frequency_mhz"][spur], spectrum["level_dbc"][spur] + 4, "v", color="#d62728", markersize=4)
    axes.annotate(f"worst spur, {data['spur_mhz']:.2f} MHz", (spectrum["frequency_mhz"][spur],
                  spectrum["level_dbc"][spur] + 8), fontsize=7, color="#d62728", ha="left")
    axes.set_xlim(0, 50)
    axes.set_ylim(SPECTRUM_FLOOR, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"Model output spectrum, tt sample 1, {data['tone_mhz']:.2f} MHz tone at 100 MS/s, "
                   f"SFDR {data['sfdr_dbc']:.1f} dBc")
    save(figure, "spectrum.png")

    # Model against transistors
    agreement = data["agreement"]
    figure, (inl_axes, difference_axes) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True,
                                                       gridspec_kw={"height_ratios": [2, 1]})
    inl_axes.plot(agreement["code"], agreement["transistor_inl_lsb"], color="0.4", linewidth=0.8,
                  label="transistors")
    inl_axes.plot(agreement["code"], agreement["model_inl_lsb"], "o", color="#1f77b4", markersize=2, label="model")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.legend(loc="upper right", fontsize=7)
    inl_axes.set_title(f"Model and drawn core at {agreement['code'].size} codes, tt sample 1")
    difference_axes.plot(agreement["code"], agreement["model_inl_lsb"] - agreement["transistor_inl_lsb"], ".",
                         color="#1f77b4", markersize=2)
    difference_axes.set_ylabel("model − tr. (LSB)")
    difference_axes.set_xlabel("code")
    difference_axes.set_xlim(0, measure.CODES - 1)
    save(figure, "model_agreement.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tarseq.datasheet", description=__doc__)
    parser.add_argument("run", type=Path, help="folder of one sign-off run of signoff/tarseq.toml")
    parser.add_argument("--out", type=Path, default=OUTPUT, help=f"output folder (default {shown(OUTPUT)})")
    args = parser.parse_args(argv)

    # Every input is read and checked before the first file is written
    try:
        if not args.run.is_dir():
            raise DatasheetError(f"no run folder {args.run}")
        values = read_values(args.run / "spec" / "values.csv")
        corners, rows = read_config()
        worst = worst_sample(values)
        limits_by_row = {spec["name"]: spec["max"] for spec in rows if spec["name"] in ("inl", "dnl") and "max" in spec}
        table = characteristics(args.run, values, corners, rows)
        data = plot_data(args.run, worst)

        args.out.mkdir(parents=True, exist_ok=True)
        draw(data, limits_by_row, args.out)
        (args.out / "characteristics.rst").write_text(table)
    except (DatasheetError, rawfile.RawError, measure.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"datasheet: no {error} in the configuration", file=sys.stderr)
        return 2
    print(f"datasheet: wrote {shown(args.out)} from {shown(args.run)}, largest INL at {worst.where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
