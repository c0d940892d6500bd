"""Error budget of the MSB unit sources from the Pelgrom relation.

sigma(I)/I of one quarter is taken as
    sqrt((gm/ID * A_VT)^2 / (W L) + A_beta^2 / (W L) + (sigma_W / W)^2 + (sigma_L / L)^2)
with the kit's mismatch parameters, gm/ID from a unit-cell run at slow_cold, and W and
L of the quarter as drawn. A unit is four independent quarters, so its sigma is half
of a quarter's. A unit error in LSB is 16 times its relative error.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from tarseq import core_netlist

ROOT = Path(__file__).resolve().parent.parent
LSB_PER_UNIT = 16
UNITS = 63
SAMPLES = 10
QUARTERS = 4

# Static linearity budget (contributor, INL, DNL) in LSB
ALLOCATION = [
    ("MSB unit errors left after AFPS", 0.45, 0.60),
    ("LSB array errors and the 16:1 ratio", 0.14, 0.14),
    ("AVSS drop of the drawn array", 0.01, 0.01),
    ("Drift from 27 C with the table fixed", 0.10, 0.0),
    ("Finite output resistance", 0.05, 0.0),
]

# LSB array sources in quarters: (weight in LSB, quarters), bits 0 and 1 sharing one
LSB_SOURCES = [(3, 1), (4, 1), (8, 2)]

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", temp=27, vdd=3.3),
    "slow_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", temp=-40, vdd=3.0),
    "fast_hot": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", temp=125, vdd=3.6),
}


class BudgetError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BudgetError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise BudgetError(f"no ngspice models under {models}")
    return models


def read_mismatch(models):
    """hv NMOS mismatch parameters: A_VT (V um), A_beta (um), sigma W and L (um)."""
    path = models / "sg13g2_moshv_mismatch.lib"
    text = path.read_text()
    values = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"\.param\s+sg13g2_hv_nmos_{key}_mm\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise BudgetError(f"{path}: no sg13g2_hv_nmos_{key}_mm")
        values[key] = float(match[1])
    return dict(avt=values["delvto"], abeta=values["factuo"], sigma_w=values["dw"] * 1e6, sigma_l=values["dl"] * 1e6)


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|m)?", text.strip().lower())
    if not match:
        raise BudgetError(f"cannot read size {text!r}")
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, None: 1.0}[match[2]]
    return float(match[1]) * scale * 1e6


def quarter_size(path):
    """W and L in um of the first quarter device in the MSB source file."""
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split(";")[0].split()
        if words and words[0].lower().startswith("x") and "sg13_hv_nmos" in words:
            size = dict(word.split("=", 1) for word in words if "=" in word)
            return _number(size["w"]), _number(size["l"])
    raise BudgetError(f"{path}: no sg13_hv_nmos instance")


def header(corner, models):
    setting = CORNERS[corner]
    lines = [
        f".lib {models}/cornerMOSlv.lib {setting['mos']}",
        f".lib {models}/cornerMOShv.lib {setting['mos']}",
        f".lib {models}/cornerRES.lib {setting['res']}",
        f".lib {models}/cornerCAP.lib {setting['cap']}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    return "\n".join(lines)


def unit_cell_gm_id(corner="slow_cold", step=1e-3):
    """gm/ID of one unit (four quarters under the bias cell's VBN), by a gate step."""
    models = kit_models()
    quarter = ROOT / "spice" / "tarseq_msb_sources.spice"
    width, length = quarter_size(quarter)
    devices = "\n".join(
        f"xq{index} drain gate 0 0 sg13_hv_nmos w={width}u l={length}u as={width * 0.38:.4f}p ad={width * 0.38:.4f}p "
        f"ps={2 * (width + 0.38):.4f}u pd={2 * (width + 0.38):.4f}u"
        for index in range(QUARTERS)
    )
    deck = f"""unit cell gm/ID
{header(corner, models)}
.include {ROOT}/spice/tarseq_bias.spice
xbias iref vbn vbc avdd 0 tarseq_bias
vavdd avdd 0 {{vdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2
vstep gate vbn 0
vdrain drain 0 0.9
{devices}
.option klu
.control
set num_threads=1
dc vstep {-step} {step} {step}
let id = -i(vdrain)
let unit_current = id[1]
let gm_id = (id[2] - id[0]) / (2 * {step}) / id[1]
print unit_current gm_id
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "unit.sp"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text(
            "".join(f"osdi '{path}'\n" for path in sorted((models.parent / "osdi").glob("*.osdi"))))
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(unit_current|gm_id)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    if run.returncode != 0 or len(found) != 2:
        raise BudgetError(f"unit-cell run failed at {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return float(found["gm_id"]), float(found["unit_current"])


def quarter_sigma(gm_id, width, length, mismatch):
    area = width * length
    return np.sqrt((gm_id * mismatch["avt"]) ** 2 / area + mismatch["abeta"] ** 2 / area
                   + (mismatch["sigma_w"] / width) ** 2 + (mismatch["sigma_l"] / length) ** 2)


def unit_sigma_lsb(gm_id, width, length, mismatch):
    return LSB_PER_UNIT * quarter_sigma(gm_id, width, length, mismatch) / np.sqrt(QUARTERS)


def area_factor(target, figure, low=1e-3, high=1e4, steps=200):
    """Area factor (same aspect ratio) that brings a figure falling with area to the
    target; figure takes the factor's square root, the scale of W and L."""
    for _ in range(steps):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if figure(np.sqrt(middle)) > target else (low, middle)
    return high


def scale_for(target_lsb, gm_id, width, length, mismatch):
    """Area factor that brings the unit sigma to the target."""
    return area_factor(target_lsb, lambda root: unit_sigma_lsb(gm_id, width * root, length * root, mismatch))


def lsb_array_sigma_lsb(gm_id, width, length, mismatch):
    """Sigma of the 15 LSB steps at a carry from their quarters alone (the split cascodes of
    bits 0 and 1 add their own share, which this leaves out)."""
    quarter = quarter_sigma(gm_id, width, length, mismatch)
    return float(np.sqrt(sum((weight * quarter / np.sqrt(count)) ** 2 for weight, count in LSB_SOURCES)))


def avss_drop_lsb(gm_id):
    """Carry error of the drop inside the drawn array's grid. The bias and the LSB array
    join the collector bar, so they do not see it."""
    layout = core_netlist.layout_script()
    drop = core_netlist.avss_grid_ohm() * layout.ARRAY_CURRENT
    return drop, LSB_PER_UNIT * gm_id * drop


# Linear gradient of the unit current, in % per mm, at which the LSB array's placement is stated
GRADIENT_PCT_PER_MM = 1.0


def lsb_gradient_lsb(gradient=GRADIENT_PCT_PER_MM):
    """Error of the LSB array's 15 LSB against the array's mean under a linear gradient.

    The units' four quarters cancel a linear gradient, so the array's mean sits at its
    centre, while the LSB array sees the gradient at its own centre."""
    x, y = core_netlist.layout_script("tarseq_lsb_array").group_offset_um()
    distance = float(np.hypot(x, y))
    return distance, 15 * gradient / 100 * distance / 1000


def worst_dnl_lsb(unit_sigma, lsb_sigma, trials=2000, seed=13):
    """Median over trials of the worst carry DNL over SAMPLES samples, in LSB.

    Each sample draws its 63 unit errors and one error of the LSB array, which every
    carry sees, so the worst carry is the worst unit less that common error."""
    rng = np.random.default_rng(seed)
    units = unit_sigma * rng.standard_normal((trials, SAMPLES, UNITS))
    common = lsb_sigma * rng.standard_normal((trials, SAMPLES, 1))
    return float(np.median(np.abs(units - common).max(axis=(1, 2))))


def scale_for_dnl(target_lsb, gm_id, width, length, mismatch):
    """Area factor that brings the expected worst carry DNL to the target."""
    def dnl(root):
        return worst_dnl_lsb(unit_sigma_lsb(gm_id, width * root, length * root, mismatch),
                             lsb_array_sigma_lsb(gm_id, width * root, length * root, mismatch))
    return area_factor(target_lsb, dnl, low=1e-2, high=1e2, steps=40)


def worst_unit_factor(trials=2000, seed=11):
    """Median over trials of the worst |error| of SAMPLES x UNITS units, in sigma."""
    rng = np.random.default_rng(seed)
    return float(np.median(np.abs(rng.standard_normal((trials, SAMPLES * UNITS))).max(axis=1)))


def intrinsic_sigma_lsb(inl_limit, yield_target=0.997, trials=4000, seed=5):
    """Unit sigma at which the natural order meets the INL limit at the yield target."""
    rng = np.random.default_rng(seed)
    shape = rng.standard_normal((trials, UNITS))
    shape -= shape.mean(axis=1, keepdims=True)
    worst = np.abs(np.cumsum(shape, axis=1)).max(axis=1)
    return inl_limit / float(np.quantile(worst, yield_target))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarseq-budget", description="Error budget of the MSB unit sources")
    parser.add_argument("--corner", default="slow_cold", choices=sorted(CORNERS))
    parser.add_argument("--gm-id", type=float, help="skip the unit-cell run and use this gm/ID (1/V)")
    parser.add_argument("--sigma-target", type=float, default=0.15, help="unit sigma in LSB")
    parser.add_argument("--inl-limit", type=float, default=0.75)
    parser.add_argument("--dnl-target", type=float, default=0.60, help="worst carry DNL in LSB, 20 %% under the limit")
    args = parser.parse_args(argv)

    try:
        mismatch = read_mismatch(kit_models())
        width, length = quarter_size(ROOT / "spice" / "tarseq_msb_sources.spice")
        if args.gm_id:
            gm_id, current = args.gm_id, float("nan")
        else:
            gm_id, current = unit_cell_gm_id(args.corner)
    except (BudgetError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tarseq-budget: {error}", file=sys.stderr)
        return 2

    sigma = unit_sigma_lsb(gm_id, width, length, mismatch)
    worst = worst_unit_factor()
    scale = scale_for(args.sigma_target, gm_id, width, length, mismatch)
    intrinsic = intrinsic_sigma_lsb(args.inl_limit)
    intrinsic_scale = scale_for(intrinsic, gm_id, width, length, mismatch)
    quarter_area = width * length

    print(f"corner = {args.corner}")
    print(f"kit A_VT = {mismatch['avt'] * 1e3:.2f} mV um, A_beta = {mismatch['abeta'] * 100:.2f} % um, "
          f"sigma W = sigma L = {mismatch['sigma_w'] * 1e3:.1f} nm")
    print(f"quarter W = {width:.3f} um, L = {length:.3f} um, area = {quarter_area:.3f} um2, unit area = {QUARTERS * quarter_area:.2f} um2")
    print(f"unit current = {current * 1e6:.3f} uA, gm/ID = {gm_id:.3f} 1/V")
    print(f"unit sigma = {sigma:.4f} LSB ({sigma / LSB_PER_UNIT * 100:.3f} %)")
    print(f"expected worst of {SAMPLES} x {UNITS} units = {worst:.2f} sigma = {worst * sigma:.3f} LSB, 4 sigma = {4 * sigma:.3f} LSB")
    print(f"unit area for sigma {args.sigma_target} LSB = {QUARTERS * quarter_area * scale:.2f} um2 (drawn {QUARTERS * quarter_area:.2f})")
    lsb_sigma = lsb_array_sigma_lsb(gm_id, width, length, mismatch)
    drop, drop_lsb = avss_drop_lsb(gm_id)
    print(f"LSB array sigma at a carry, quarters only = {lsb_sigma:.4f} LSB")
    distance, gradient_lsb = lsb_gradient_lsb()
    print(f"LSB array {distance:.1f} um from the array's centre: {gradient_lsb:.4f} LSB off the array's mean "
          f"at a gradient of {GRADIENT_PCT_PER_MM:g} %/mm, in every sample at every carry")
    print(f"AVSS drop of the drawn array = {drop * 1e3:.4f} mV, {drop_lsb:.4f} LSB at every carry")
    dnl = worst_dnl_lsb(sigma, lsb_sigma)
    dnl_scale = scale_for_dnl(args.dnl_target, gm_id, width, length, mismatch)
    print(f"expected worst carry DNL over {SAMPLES} samples = {dnl:.3f} LSB, "
          f"unit area for {args.dnl_target} LSB = {QUARTERS * quarter_area * dnl_scale:.2f} um2")
    print("allocation (INL, DNL in LSB):")
    for name, inl, dnl in ALLOCATION:
        print(f"  {name:40s} {inl:5.2f} {dnl:5.2f}")
    print(f"  {'sum':40s} {sum(row[1] for row in ALLOCATION):5.2f} {sum(row[2] for row in ALLOCATION):5.2f}")
    print(f"intrinsic accuracy: unit sigma {intrinsic:.4f} LSB for INL <= {args.inl_limit} LSB at 99.7 % yield, "
          f"unit area {QUARTERS * quarter_area * intrinsic_scale:.1f} um2")
    print(f"area ratio intrinsic / AFPS sizing = {intrinsic_scale / scale:.1f}, intrinsic / drawn = {intrinsic_scale:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
