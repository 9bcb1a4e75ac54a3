#!/usr/bin/env python3
"""Runs of the real-number model in Icarus and their figures, measured as the transistor channel's."""
import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/lacspin_model_tb.sv", "model/lacspin_model.sv", "rtl/lacspin_seq.sv")
TOP = "lacspin_model_tb"
# the transistor channel's runs: loop on released at the tone's peak, loop off at a zero crossing
RUNS = {"on": {"RRL_EN": 1, "TSTOP_US": 5030.0, "RELEASE_DEG": 90.0},
        "off": {"RRL_EN": 0, "TSTOP_US": 1300.0, "RELEASE_DEG": 0.0}}
NOISE = ("VN_SPUN", "FC_SPUN", "VN_POST", "FC_POST")
DATA = "channel.dat"
# settled within 1 dB of the final ripple or within 2 mV of it, as the channel bench counts
SETTLE_FLOOR = 2e-3


class ModelError(Exception):
    pass


def run(folder, params, bench, iverilog="iverilog", vvp="vvp"):
    """One model run measured as a channel run; params and bench are the testbench's parameters by name."""
    simulate(folder, params, bench, iverilog, vvp)
    try:
        return measure.load_channel_run(Path(folder) / DATA, bench["TSTOP_US"] * 1e-6)
    except ValueError as error:
        raise ModelError(str(error))


def record(folder, params, bench):
    """Time, output and carrier of a model run of any length."""
    simulate(folder, params, bench)
    try:
        t, values = measure.read_wrdata(Path(folder) / DATA, len(measure.CHANNEL_VECTORS))
    except ValueError as error:
        raise ModelError(str(error))
    if t[-1] < bench["TSTOP_US"] * 1e-6 * (1 - 1e-4):
        raise ModelError(f"the model's record ends at {t[-1]:.6g} s")
    return t, values[0], values[2]


def simulate(folder, params, bench, iverilog="iverilog", vvp="vvp"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DATA).unlink(missing_ok=True)
    defines = []
    for name, value in {**params, **bench}.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter {name} is {value!r}, not a number")
        defines += ["-P", f"{TOP}.{name}={value!r}" if isinstance(value, int) else f"{TOP}.{name}={value:.9g}"]
    command = [iverilog, "-g2012", "-o", "model.vvp", "-s", TOP] + defines + [str(ROOT / s) for s in SOURCES]
    with open(folder / "model.log", "w") as log:
        for step in (command, [vvp, "-n", "model.vvp"]):
            code = subprocess.run(step, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL).returncode
            if code != 0:
                raise ModelError(f"{step[0]} exited with {code} ({folder / 'model.log'})")
    text = (folder / "model.log").read_text(errors="replace")
    if "model run ends" not in text or "error" in text.lower():
        raise ModelError(f"the model run did not end cleanly ({folder / 'model.log'})")


def channel_figures(folder, params, log, floor):
    """Suppression, tone gain and settling of the model, noise off like the transistors' transient."""
    quiet = {name: value for name, value in params.items() if name not in NOISE}
    ripple, gains = {}, {}
    for name, bench in RUNS.items():
        result = run(Path(folder) / name, quiet, bench)
        t0, t1 = measure.measured_window(result, 10)
        ripple[name] = measure.ripple_components(result.t, result.vout, t0, t1, result.t_p1)
        gains[name] = measure.tone_gain_db(result.t, result.vout, result.vhall, t0, t1)
        log(f"model {name}: in-phase {ripple[name][0] * 1e3:.4f} mV, quadrature {ripple[name][1] * 1e3:.4f} mV, "
            f"tone gain {gains[name]:.3f} dB")
        if name == "on":
            try:
                periods = measure.settle_periods(result.t, result.vout, result.t_start, result.t_p1, floor=SETTLE_FLOOR)
                log(f"model settling: {periods:.2f} periods")
            except measure.NotSettledError as error:
                log(f"model settling: {error}")
    ratios = measure.suppression(ripple["off"], ripple["on"], floor)
    value = min(ratios["magnitude_db"], ratios["figure_db"])
    log(f"model suppression: magnitude {ratios['magnitude_db']:.2f} dB, in-phase {ratios['in_phase_db']:.2f} dB, "
        f"quadrature {ratios['quadrature_db']:.2f} dB, judged {', '.join(ratios['judged'])}; {value:.2f} dB, "
        "the lower of magnitude and judged, as the channel bench prints it")
    return value, gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="JSON file of model parameters")
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(argv)
    try:
        params = json.loads(Path(args.params).read_text())
        value, gains = channel_figures(args.out, params, print, 5e-3)
    except (OSError, ValueError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model_suppression_db = {value:.2f}")
    print(f"model_tone_gain_db = {gains['on']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
