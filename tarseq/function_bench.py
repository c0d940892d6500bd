"""Function command bench: the whole converter on transistors, and its full-scale settling.

The code run loads a table through the serial port, plays the code sequence and gives
the code errors and the power; its decoder is the synthesised netlist, which dumps its
activity over the power window for OpenSTA. Settling comes from the steering core and
loads replaying every cell's gate waveforms from a short whole-circuit gate run, at the
project's tight tolerance, because the settling band is 0.4 mV on outputs near 2.9 V.
"""

import os
import re
import subprocess
import sys

import numpy as np

from tarseq import benchrun, function_plan, gate_run, gates, measure, model_blocks, rawfile
from tarseq.benchrun import BenchError

ROOT = benchrun.ROOT
UNITS = function_plan.UNITS
SETTLED_WINDOW = 20.0   # ns averaged at the end of each rest
CELL_NODES = [f"v(xcore.swp{unit})" for unit in range(UNITS)] + [f"v(xcore.swpl{bit})" for bit in range(4)]

# A settling step holds its code, so its gates come from edges after which the data stays
# put: T and B changing 5.2 ns after an edge flip every master latch and kick the gates
# harder than the CK fall alone. The CK fall still kicks the gates by about 2 mV and the
# output by up to 0.4 LSB near 7 ns after the edge, so the waveforms run on to 9.5 ns and
# keep 0.1 mV, where the dynamics bench stops at 6 ns and keeps 1 mV. The on edge is the
# second CLK rise, the first after a CLK fall.
SETTLING_GATES = gate_run.Setup(pattern=(0, 1, 1, 0), taken=(1, 3), window=(-0.5, 9.5), tolerance=1e-4)


class PowerError(RuntimeError):
    pass


def deck(plan, vectors, header, netlist, cosim, saves):
    # The code run reads levels 10 ns after each change and averaged power, so it takes
    # reltol 2e-3: against 1e-3 that moved the power at tt by 0.014 mW (0.9 % of its
    # margin) and no other figure, for a quarter fewer iterations. It also sets trtol
    # back to 7, which XSPICE devices force to 1: at tt that moved the power by
    # 0.022 mW (1.4 % of its margin) and no other figure.
    units = " ".join(f"t{unit}" for unit in range(UNITS))
    bits = " ".join(f"b{bit}" for bit in range(4))
    inputs = "d_rst_n d_sclk d_sdi d_sload " + " ".join(f"d_code{bit}" for bit in range(10))
    return f"""whole circuit, code run
.include {header}
.option reltol=2e-3
.include {netlist}
.include {ROOT}/spice/tarseq_core.spice
{cosim}
{function_plan.clock_source(plan)}
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
iref avdd iref 64u
.nodeset v(iref)=1.2

* CLK keeps its real edges, since it drives the clock block too. The decoder's other
* inputs reach only its flip-flops and come as digital vectors. In the table check
* window CLK stands still and the decoder's clock comes from the vectors alone.
aclk [clk] [d_clk_analog] clock_bridge
.model clock_bridge adc_bridge in_low={{dvdd/2}} in_high={{dvdd/2}} rise_delay=5p fall_delay=5p
aclock_or [d_clk_analog d_clk_window] d_clk clock_or
.model clock_or d_or rise_delay=5p fall_delay=5p
avectors [d_clk_window {inputs}] vectors
.model vectors d_source input_file="{vectors}"
{benchrun.wrap(f"xdec d_clk {inputs} {units} {bits} sdo table_ok tarseq_decoder_logic output_high={{dvdd}} output_resistance=300")}
{benchrun.wrap(f"xcore {units} {bits} clk iref outp outn avdd dvdd 0 0 tarseq_core")}

.control
set num_threads=1
set xtrtol=7
{benchrun.wrap("save time v(outp) v(outn) i(vavdd) i(vdvdd) v(table_ok) " + " ".join(saves))}
tran 1n {plan.stop:g}n 0 1n
rusage all
set filetype=binary
write sweep.raw
.endc
.end
"""


def decoder_power(vcd):
    """Total power in W that OpenSTA gives the synthesised decoder at the dumped activity."""
    if not vcd.exists():
        raise PowerError(f"no activity dump {vcd}")
    environment = dict(os.environ, DECODER_VCD=str(vcd), DECODER_NETLIST=str(ROOT / "build/rtl/tarseq_decoder_synth.v"))
    run = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "benches/decoder_power.tcl")],
                         capture_output=True, text=True, env=environment, timeout=600)
    totals = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+([-+0-9.eE]+)", run.stdout, re.M)
    if run.returncode != 0 or len(totals) != 1 or "Annotated" not in run.stdout:
        raise PowerError(f"OpenSTA power failed:\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return float(totals[0])


def code_figures(raw, plan, vdd, dvdd):
    """Code errors, power and TABLE_OK of the function run."""
    times = raw["time"] * 1e9
    level = raw["v(outn)"] - raw["v(outp)"]
    at = np.array([time for time, _ in plan.samples])
    codes = np.array([code for _, code in plan.samples])
    levels = rawfile.sample(times, level, at)
    if not (np.any(codes == 0) and np.any(codes == 1023)):
        raise measure.MeasureError("the code sequence lacks code 0 or code 1023")
    zero, full = levels[codes == 0].mean(), levels[codes == 1023].mean()
    cells = np.array([rawfile.sample(times, raw[name], at) > vdd / 2 for name in CELL_NODES]).T
    expected = np.array([function_plan.expected_cells(code) for code in codes])
    errors, wrong = measure.code_errors(codes, levels, zero, full, cells, expected)

    start, stop = plan.power_window
    power = (vdd * rawfile.mean_over(times, -raw["i(vavdd)"], start, stop)
             + dvdd * rawfile.mean_over(times, -raw["i(vdvdd)"], start, stop))
    table_ok = rawfile.sample(times, raw["v(table_ok)"], [plan.samples[0][0]])[0] > dvdd / 2
    misses = [f"{code}@{time:.0f}ns" for (time, code), bad in zip(plan.samples, wrong) if bad]
    return errors, power, bool(table_ok), misses


def settling(raw, plan):
    """Worst settling time of the steps, the LSB of the rested span, and the largest
    drift of the level between the last two windows of a rest, in LSB."""
    times = raw["time"] * 1e9
    level = raw["v(outn)"] - raw["v(outp)"]
    rests = {direction: rawfile.mean_over(times, level, end - SETTLED_WINDOW, end) for _, end, direction in plan.steps}
    lsb = (rests["rising"] - rests["falling"]) / 1023
    settle = max(measure.settling_time(times, level, edge, rests[direction], lsb, stop=end)
                 for edge, end, direction in plan.steps)
    drift = max(abs(rawfile.mean_over(times, level, end - 2 * SETTLED_WINDOW, end - SETTLED_WINDOW) - rests[direction])
                for _, end, direction in plan.steps) / abs(lsb)
    bounce = model_blocks.bounce_uv(raw, times, [(edge, end) for edge, end, _ in plan.steps])
    return settle, lsb, drift, bounce


def code_run(folder, plan, header, netlist):
    dump = f"+dump_from_ns{int(plan.power_window[0])}"
    cosim = benchrun.decoder(folder, "tarseq_decoder_synth.vvp", [dump])
    (folder / "codes_vectors.txt").write_text(function_plan.vectors(plan))
    text = deck(plan, "codes_vectors.txt", header, netlist, cosim, CELL_NODES)
    return benchrun.simulate(folder, "codes", text, minutes=60)


def settling_run(folder, plan, header, netlist, dvdd):
    """The steering core and loads stepping by full scale and resting, with the gates
    that the whole circuit gives at this corner."""
    drive = gate_run.run(folder, header, netlist, dvdd, SETTLING_GATES)
    edges = [time for time, _ in plan.code_changes]
    codes = [code for _, code in plan.code_changes]
    states = gates.cell_states([codes[-1]] + codes, function_plan.ranks())
    text = model_blocks.replay_deck("steering core, settling run", header, netlist, drive, states, edges,
                                    plan.stop, "sweep", saves=model_blocks.BOUNCE_SAVES)
    return benchrun.simulate(folder, "settling", text, minutes=30)


def main():
    try:
        folder, header, netlist = benchrun.context()
        netlist = benchrun.without_idle(folder, header, netlist)
        vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])

        plan = function_plan.build()
        errors, power, table_ok, misses = code_figures(code_run(folder, plan, header, netlist), plan, vdd, dvdd)
        decoder_w = decoder_power(folder / "decoder_activity.vcd")

        steps = function_plan.build_settling()
        settle, lsb, drift, bounce = settling(settling_run(folder, steps, header, netlist, dvdd), steps)
    except (KeyError, ValueError, OSError, subprocess.TimeoutExpired, BenchError, PowerError,
            rawfile.RawError, measure.MeasureError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 2

    benchrun.report({
        "code_errors": errors,
        "settle_ns": f"{settle:.4f}",
        "power_analog_mw": f"{power * 1e3:.4f}",
        "power_decoder_mw": f"{decoder_w * 1e3:.4f}",
        "power_mw": f"{(power + decoder_w) * 1e3:.4f}",
        "lsb_mv": f"{lsb * 1e3:.5f}",
        "rest_drift_lsb": f"{drift:.5f}",
        "bounce_uv": f"{bounce:.3f}",
        "table_ok": int(table_ok),
    })
    if misses:
        print("missed codes: " + " ".join(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
