"""Writes spice/tarseq_core.spice, the wiring of the leaf cells (python3 -m tarseq.core_netlist)."""

import importlib.util
import sys
from pathlib import Path

UNITS = 63
LSB_CELLS = 4


def names(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def wrap(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def layout_script(cell="tarseq_msb_sources"):
    folder = Path(__file__).resolve().parent.parent / "layout"
    spec = importlib.util.spec_from_file_location(f"{cell}_layout", folder / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(folder))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(folder))
    return module


def avss_return_ohm():
    """Lumped AVSS resistance of the drawn array: the shared strap, plus the largest
    further drop in its grid taken as if every unit saw it."""
    return avss_strap_ohm() + avss_grid_ohm()


def avss_strap_ohm():
    """The array's strap from its collector bar to the AVSS pin."""
    return layout_script().avss_return_ohm()


def avss_grid_ohm():
    """The largest drop inside the array's grid, lumped as if every unit saw it."""
    layout = layout_script()
    return layout.avss_grid_mv() * 1e-3 / layout.ARRAY_CURRENT


def bias_return_ohm():
    """The bias's AVSS pin continues the array's collector bar; its replica sources sit
    this far from the pin on the drawn TopMetal1."""
    return layout_script("tarseq_bias").replica_return_ohm()


# The LSB array sits at the array's edge. The strap that joins its AVSS pin to the
# array's collector bar is not drawn: we take TopMetal1 10 um wide and 10 um long.
LSB_JOIN_OHM = 0.018


def lsb_return_ohm():
    """The join, then the LSB array's drawn return to its farthest quarter."""
    return LSB_JOIN_OHM + layout_script("tarseq_lsb_array").avss_return_ohm()


# The drivers and the clock block return on DVSS. We take a TopMetal1 strap 10 um wide
# along a driver row of about 100 um, which the clock trunk's edges cross in full.
DVSS_RETURN_OHM = 0.18


def steering(metered=False):
    """The static core; the metered variant brings each unit's source drain and switch
    pair out on ports of its own, so that a bench can read every unit current at once."""
    ports = f"{names('SWP', UNITS)} {names('SWN', UNITS)} {names('SWPL', LSB_CELLS)} {names('SWNL', LSB_CELLS)} IREF OUTP OUTN AVDD AVSS"
    name, source_drains, title = "tarseq_steering", names("D", UNITS), "* Bias, MSB sources and switches, LSB array: the static core without loads"
    if metered:
        ports += f" {names('DS', UNITS)} {names('D', UNITS)}"
        name, source_drains = "tarseq_steering_metered", names("DS", UNITS)
        title = "* The same core with every unit's drain on two ports, DS at the source and D at the switches"
    lines = [
        title,
        wrap(f".subckt {name} {ports}"),
        "* The array's sources return through its drawn AVSS grid and strap, which the",
        "* capacitance-only extraction leaves out. The bias and the LSB array join the array's",
        "* collector bar, so that VBN and its decoupling are referred to the rail the unit",
        "* sources sit on.",
        wrap(f"xsources {source_drains} VBN AVSS_ARRAY tarseq_msb_sources"),
        f"rgrid AVSS_ARRAY AVSS_COLLECTOR {avss_grid_ohm():.4f}",
        f"rreturn AVSS_COLLECTOR AVSS {avss_strap_ohm():.4f}",
        "xbias IREF VBN VBC AVDD AVSS_BIAS tarseq_bias",
        f"rbias AVSS_BIAS AVSS_COLLECTOR {bias_return_ohm():.4f}",
        wrap(f"xlsb {names('SWPL', LSB_CELLS)} {names('SWNL', LSB_CELLS)} OUTP OUTN VBN VBC AVSS_LSB tarseq_lsb_array"),
        f"rlsb AVSS_LSB AVSS_COLLECTOR {lsb_return_ohm():.4f}",
        "* The switches' AVSS holds only bodies and taps",
        wrap(f"xswitches {names('D', UNITS)} {names('SWP', UNITS)} {names('SWN', UNITS)} OUTP OUTN VBC AVSS tarseq_msb_switches"),
        f".ends {name}",
    ]
    return "\n".join(lines)


def core():
    ports = f"{names('T', UNITS)} {names('B', LSB_CELLS)} CLK IREF OUTP OUTN AVDD DVDD AVSS DVSS"
    steering_ports = f"{names('SWP', UNITS)} {names('SWN', UNITS)} {names('SWPL', LSB_CELLS)} {names('SWNL', LSB_CELLS)} IREF OUTP OUTN AVDD AVSS"
    lines = [
        "* The whole converter: drivers, clock, static core and loads",
        wrap(f".subckt tarseq_core {ports}"),
        "* Drivers and clock: NMOS sources on the switching return, bodies on the quiet AVSS",
        "xclock CLK CK CKB AVDD DVDD AVSS DVSS_ROW tarseq_clock",
    ]
    lines += [f"xdrv{unit} T{unit} CK CKB SWP{unit} SWN{unit} AVDD DVDD AVSS DVSS_ROW tarseq_driver" for unit in range(UNITS)]
    lines += [f"xdrvl{bit} B{bit} CK CKB SWPL{bit} SWNL{bit} AVDD DVDD AVSS DVSS_ROW tarseq_driver" for bit in range(LSB_CELLS)]
    lines += [
        f"rdvss DVSS_ROW DVSS {DVSS_RETURN_OHM:.4f}",
        wrap(f"xsteer {steering_ports} tarseq_steering"),
        "xload OUTP OUTN AVDD AVSS tarseq_load",
        ".ends tarseq_core",
    ]
    return "\n".join(lines)


def main():
    sys.stdout.write("* tarseq_core\n* Generated by python3 -m tarseq.core_netlist; edit the generator, not this file.\n\n")
    sys.stdout.write(steering() + "\n\n" + steering(metered=True) + "\n\n" + core() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
