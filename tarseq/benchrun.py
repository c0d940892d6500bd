"""Shared steps of the command benches: their files, the decoder's co-simulation, ngspice."""

import os
import resource
import subprocess
import textwrap
from pathlib import Path

from tarseq import rawfile

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "benches" / "tarseq_decoder_cosim.inc"
RTL_PATH = "$ROOT/build/rtl/tarseq_decoder.vvp"


class BenchError(RuntimeError):
    pass


def context():
    """Run folder, header and cell netlist that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{error} is not set") from None


def without_idle(folder, header, netlist):
    """The netlist less its idle devices (active_netlist) where the header draws no
    mismatch, else the netlist itself.

    A mismatch sample draws every device's parameters in the order in which the netlist
    expands, so a device left out would shift every later draw and make another die."""
    if draws_mismatch(Path(header)):
        return netlist
    return str(active_netlist(Path(netlist), folder / "cells_active.spice"))


def draws_mismatch(header):
    """Whether the header takes a mismatch library of the kit."""
    return any(line.lower().startswith(".lib") and "mismatch" in line.lower()
               for line in header.read_text().splitlines())


KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def idle(words):
    """A kit MOS instance whose drain, gate, source and bulk are one net."""
    return (len(words) > 5 and words[0][0] in "xX" and words[5].lower() in KIT_MOS
            and len({node.lower() for node in words[1:5]}) == 1)


def active_netlist(source, target):
    """The netlist less every kit MOS device whose four terminals are one net.

    Such a device, a dummy of the drawn array with every terminal on AVSS, carries no
    current and no charge that changes, so it adds nothing to any node's equation, but
    PSP still evaluates it at every Newton iteration: the 72 dummies are an eighth of the
    steering core's devices. Every other line is kept as it is."""
    lines, dropped, skipping = [], 0, False
    for line in source.read_text().splitlines():
        if line.startswith("+") and skipping:
            continue
        skipping = idle(line.split())
        if skipping:
            dropped += 1
            continue
        lines.append(line)
    target.write_text(f"* Written by tarseq.benchrun.active_netlist from {source}: {dropped} MOS devices whose\n"
                      f"* four terminals are one net are left out.\n" + "\n".join(lines) + "\n")
    return target


def decoder(folder, build_name, plusargs=()):
    """The decoder's subcircuits, running the built file linked into the run folder.

    ngspice lowers the case of sim_args, so the link has a lower-case name."""
    built = ROOT / "build" / "rtl" / build_name
    if not built.exists():
        raise BenchError(f"{built} is missing (make all)")
    link = folder / build_name.lower()
    if not link.exists():
        link.symlink_to(built)
    arguments = " ".join(f'"{argument}"' for argument in (link.name, *plusargs))
    text = COSIM.read_text()
    if f'["{RTL_PATH}"]' not in text:
        raise BenchError(f"{COSIM} no longer names {RTL_PATH}")
    return text.replace(f'["{RTL_PATH}"]', f"[{arguments}]")


def wrap(text):
    """A long deck line as ngspice continuation lines."""
    lines = textwrap.wrap(text, 96)
    return "\n".join([lines[0]] + ["+ " + line for line in lines[1:]])


def steering_instance(units=63):
    """The steering core on nodes swpU, swnU, swplB, swnlB, iref, outp and outn."""
    swp = " ".join(f"swp{unit}" for unit in range(units))
    swn = " ".join(f"swn{unit}" for unit in range(units))
    return wrap(f"xsteer {swp} {swn} swpl0 swpl1 swpl2 swpl3 swnl0 swnl1 swnl2 swnl3 iref outp outn avdd 0 tarseq_steering")


def metered_steering(units=63):
    """The steering core with a zero-volt meter vduU in each unit's drain, read as i(vduU).

    The core's devices expand in the same order as in steering_instance(), so a sample
    draws the same die in both."""
    swp = " ".join(f"swp{unit}" for unit in range(units))
    swn = " ".join(f"swn{unit}" for unit in range(units))
    sources = " ".join(f"ds{unit}" for unit in range(units))
    switches = " ".join(f"d{unit}" for unit in range(units))
    instance = wrap(f"xsteer {swp} {swn} swpl0 swpl1 swpl2 swpl3 swnl0 swnl1 swnl2 swnl3 iref outp outn avdd 0 "
                    f"{sources} {switches} tarseq_steering_metered")
    meters = "\n".join(f"vdu{unit} d{unit} ds{unit} 0" for unit in range(units))
    return f"{instance}\n{meters}"


def vector_text(events, pins):
    """d_source lines from changes by time: each line holds every pin's state."""
    state, lines = {}, ["* time " + " ".join(pins)]
    for time in sorted(events):
        state.update(events[time])
        lines.append(f"{time:.4f}n " + " ".join(f"{state[pin]}s" for pin in pins))
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck, minutes=60, plots=("sweep",)):
    """Run one deck that writes PLOT.raw for each plot, and return their vectors.

    A deck of one plot gives its vectors; one of several, a dict by plot name."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=60 * minutes).returncode
    text = log.read_text(errors="replace")
    if status != 0 or "Error" in text or "error:" in text.lower() or "Timestep too small" in text:
        raise BenchError(f"{name}: ngspice failed, see {log}")
    found = {}
    for plot in plots:
        raw = folder / f"{name}_{plot}.raw" if len(plots) > 1 else folder / f"{name}.raw"
        written = folder / f"{plot}.raw"
        if not written.exists():
            raise BenchError(f"{name}: ngspice wrote no {written.name}, see {log}")
        written.rename(raw)
        found[plot] = rawfile.read(raw)
    return found if len(plots) > 1 else found[plots[0]]


def report(figures):
    """Print the figures as signoff reads them, then the CPU time of the simulations."""
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"simulation_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
