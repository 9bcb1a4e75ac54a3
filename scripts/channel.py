#!/usr/bin/env python3
"""Whole-channel bench: loop-on and loop-off transients and their figures."""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# The loop-on run releases settle at the tone's peak, the worst stored Hall sample for the loop.
# The loop-off run releases at a zero crossing, so that its ripple is the plate's and the first
# stage's own and not a start-up sample that no loop-off run could ever lose.
# The loop-on run ends ten periods after the latest settling that the bench can judge: rst_n rises
# at 20 us, the first P1 after it starts about 4 us later, and 50 whole periods from there hold the
# settling row's 40 periods and the 10 final ones. The loop-off run needs the amplifier settled
# after the release at 221 us and then its 10 measured periods.
RUNS = {"on": {"rrl_en": 1, "tstop": "5.03m", "release_deg": 90},
        "off": {"rrl_en": 0, "tstop": "1.3m", "release_deg": 0}}
# The preset-charge run is the loop-on run started from the charge of a long-disabled loop. The
# restart run enables the loop 500 us after a loop-off start and counts settling from that edge.
PRESET_RUNS = {"preset": {"rrl_en": 1, "tstop": "5.03m", "release_deg": 90}}
RESTART_RUNS = {"restart": {"rrl_en": 1, "tstop": "5.53m", "release_deg": 90}}
MODES = {"channel": (RUNS, "benches/channel.sp", "build/channel", "channel.log"),
         "preset": (PRESET_RUNS, "benches/preset_charge.sp", "build/preset_charge", "preset_charge.log"),
         "restart": (RESTART_RUNS, "benches/restart_enable.sp", "build/restart_enable", "restart_enable.log")}
PRESET_DATA = "preset.dat"
PRESET_VECTORS = ("gate_diff", "gate_cm", "tie", "enable", "int_i", "int_q")
TOKENS = ("@HEADER@", "@RRL_EN@", "@TSTOP@", "@OUT@")
DATA = "channel.dat"
FLOOR = 5e-3
# A period counts as settled within 1 dB of the final ripple or within 2 mV of it at the output
# (1.7 uV at the plate, a twentieth of the residual ripple limit).
SETTLE_FLOOR = 2e-3
CLIP = 1.8
MEASURED_PERIODS = 10
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                    r"^Too (few|many) parameters for subcircuit", re.M)


class BenchError(Exception):
    pass


# the model's own failures: a block deck or the Icarus run
from model import ModelError  # noqa: E402
from model_params import ParameterError  # noqa: E402


def seconds(value):
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9}
    match = re.fullmatch(r"([0-9.]+)([mun]?)", value)
    return float(match[1]) * scale[match[2]]


def header(root):
    """Include lines for the models and netlists: signoff's own when it runs us, else the typical corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        files = [Path(os.environ["SIGNOFF_HEADER"])]
        if os.environ.get("SIGNOFF_NETLIST"):
            files.append(Path(os.environ["SIGNOFF_NETLIST"]))
        lines = []
    else:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref"
        files = [root / "benches/lib/corner_tt.spice", kit / "sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                 kit / "sg13g2_io/spice/sg13g2_io.spi"] + sorted((root / "build/netlist").glob("*.spice"))
        # the options that signoff's own header gives every deck (signoff/lacspin.toml, [spice])
        lines = [".temp 25", f".param vdd={supply('SIGNOFF_VDD', 3.3)} vddd={supply('SIGNOFF_VDDD', 1.2)}",
                 ".options method=gear reltol=1e-4 rshunt=1e12"]
    files += sorted((root / "spice").glob("*.spice"))
    return "\n".join([f'.include "{path.resolve()}"' for path in files] + lines)


def supply(name, default):
    return float(os.environ.get(name) or default)


def spiceinit(root):
    source = root / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    lines = [line for line in source.read_text().splitlines() if not re.match(r"\s*set\s+num_threads\s*=", line)]
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def prepare(root, template, folder, runs=RUNS):
    text = template.read_text()
    missing = [token for token in TOKENS if token not in text]
    if missing:
        raise BenchError(f"template {template} lacks {', '.join(missing)}")
    include, init = header(root), spiceinit(root)
    vvp = root / "build/rtl/lacspin_seq_cosim.vvp"
    if "lacspin_seq_cosim.vvp" in text and not vvp.is_file():
        raise BenchError(f"{vvp} is missing: build it with make seq")
    for name, run in runs.items():
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        for stale in (DATA, PRESET_DATA, "ngspice.log"):
            (where / stale).unlink(missing_ok=True)
        deck = (text.replace("@HEADER@", include).replace("@RRL_EN@", str(run["rrl_en"]))
                .replace("@TSTOP@", run["tstop"]).replace("@OUT@", DATA).replace("@ROOT@", str(root.resolve()))
                .replace("@RELEASE_DEG@", str(run.get("release_deg", 90))))
        (where / "channel.sp").write_text(deck)
        (where / ".spiceinit").write_text(init)
        # ngspice lower-cases the d_cosim path, so the sequencer goes beside the deck
        if vvp.is_file():
            shutil.copyfile(vvp, where / vvp.name)


def simulate(folder, ngspice, minutes, log, runs=RUNS):
    """One ngspice run after the other, so that a bench holds one core; the time limit covers both."""
    started, failures = time.monotonic(), []
    for name in runs:
        left = minutes * 60 - (time.monotonic() - started)
        if left <= 0:
            failures.append(f"{name}: not started, the {minutes} minutes were used up")
            continue
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / name / "ngspice.log", "w") as output:
            process = subprocess.Popen([ngspice, "-b", "channel.sp"], cwd=folder / name,
                                       stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        try:
            code = process.wait(timeout=left)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            failures.append(f"{name}: ngspice ran past {minutes} minutes")
            continue
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = (folder / name / "ngspice.log").read_text(errors="replace")
        errors = [match.group(0).strip() for match in ERRORS.finditer(text)]
        log(f"run {name}: ngspice exit {code}, {time.monotonic() - started:.0f} s so far, "
            f"{used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime:.0f} s of CPU")
        if code != 0:
            failures.append(f"{name}: ngspice exited with {code}")
        elif errors:
            failures.append(f"{name}: ngspice printed '{errors[0]}'")
    if failures:
        raise BenchError("; ".join(failures))


def figures(folder, floor, log):
    """The bench's figures, in print order; a figure left out is None with its reason logged."""
    runs, windows = {}, {}
    for name, run in RUNS.items():
        runs[name] = measure.load_channel_run(folder / name / DATA, seconds(run["tstop"]))
        windows[name] = measure.measured_window(runs[name], MEASURED_PERIODS)
        log(f"run {name}: rst_n rises at {runs[name].t_start * 1e6:.3f} us, last P1 starts at "
            f"{runs[name].t_p1 * 1e6:.3f} us, window {windows[name][0] * 1e6:.3f} to {windows[name][1] * 1e6:.3f} us")
    on, off = runs["on"], runs["off"]

    # tone
    tone = measure.tone_gain_db(on.t, on.vout, on.vhall, *windows["on"])
    log(f"tone gain: {tone:.4f} dB loop on, "
        f"{measure.tone_gain_db(off.t, off.vout, off.vhall, *windows['off']):.4f} dB loop off")

    # ripple
    components = {name: measure.ripple_components(run.t, run.vout, *windows[name], run.t_p1)
                  for name, run in runs.items()}
    for name, (in_phase, quadrature) in components.items():
        log(f"ripple {name}: in-phase {in_phase * 1e3:+.4f} mV, quadrature {quadrature * 1e3:+.4f} mV, "
            f"magnitude {math.hypot(in_phase, quadrature) * 1e3:.4f} mV (fundamental amplitudes)")
    for name, run in runs.items():
        inside = (run.t >= windows[name][0]) & (run.t <= windows[name][1])
        log(f"clipping {name}: peak |v(out)| {max(abs(run.vout[inside])):.4f} V against {CLIP} V")
    if measure.clipped(on.t, on.vout, *windows["on"], CLIP):
        log("note: the loop-on output clips in its window")
    if measure.clipped(off.t, off.vout, *windows["off"], CLIP):
        log("suppression_db omitted: the loop-off output clips, so it is no reference")
        suppressed = None
    else:
        ratios = measure.suppression(components["off"], components["on"], floor)
        suppressed = min(ratios["magnitude_db"], ratios["figure_db"])
        log(f"suppression: magnitude {ratios['magnitude_db']:.2f} dB, in-phase {ratios['in_phase_db']:.2f} dB, "
            f"quadrature {ratios['quadrature_db']:.2f} dB; judged above {floor * 1e3:g} mV loop off: "
            f"{', '.join(ratios['judged'])}, lower {ratios['figure_db']:.2f} dB; "
            f"printed {suppressed:.2f} dB, the lower of magnitude and judged")

    # loop-off reference drift
    drift = measure.ripple_drift(off.t, off.vout, *windows["off"], off.t_p1)
    log(f"reference drift: loop-off ripple {drift['first'] * 1e3:.4f} mV in the first measured period, "
        f"{drift['last'] * 1e3:.4f} mV in the last, {drift['change_db']:+.3f} dB; per period, mV: "
        + " ".join(f"{value * 1e3:.3f}" for value in drift["magnitudes"]))
    if measure.clipped(off.t, off.vout, *windows["off"], CLIP):
        log("reference_drift_db omitted: the loop-off output clips")
        drifted = None
    else:
        drifted = abs(drift["change_db"])

    # settling
    try:
        record = measure.settle_record(on.t, on.vout, on.t_start, on.t_p1, floor=SETTLE_FLOOR)
        settle = record["periods"]
        magnitudes, final = record["magnitudes"], record["final"]
    except measure.NotSettledError as error:
        log(f"settle_periods omitted: {error}")
        settle, magnitudes, final = None, error.magnitudes, error.final
    if magnitudes is not None:
        latest = (len(magnitudes) - MEASURED_PERIODS) + (measure.first_period_start(on.t_start, on.t_p1) - on.t_start) / measure.SPIN_PERIOD
        log(f"settling: the latest that this run can judge is {latest:.2f} periods after rst_n rises")
    log(f"settling: final {final * 1e3:.4f} mV; per period from the first P1 after rst_n, mV: "
        + " ".join(f"{value * 1e3:.3f}" for value in magnitudes))

    # power
    vdda, vddd = supply("SIGNOFF_VDD", 3.3), supply("SIGNOFF_VDDD", 1.2)
    power = measure.power_mw(on.t, on.i_vdda, on.i_vddd, vdda, vddd, on.i_plate, *windows["on"])
    log(f"power: vdda {vdda} V, vddd {vddd} V, means over the loop-on window "
        + ", ".join(f"{name} {measure.time_mean(on.t, getattr(on, name), *windows['on']) * 1e6:.3f} uA"
                    for name in ("i_vdda", "i_vddd", "i_plate")))

    return {"tone_gain_db": (tone, 3), "suppression_db": (suppressed, 2), "reference_drift_db": (drifted, 3),
            "settle_periods": (settle, 2), "power_mw": (power, 4)}


def last_crossing(t, v, threshold, rising):
    """Time of the last crossing of threshold in the given direction."""
    above = v >= threshold
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    if index.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {threshold:.3g} V")
    i = index[-1]
    return float(t[i] + (threshold - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def preset_figures(folder, log, runs=PRESET_RUNS):
    """Settling of a single loop-on run, and the charge on the input nodes at its start, release and enable.

    The settling count starts at the last rising edge of the record's reset column, which the
    restart deck fills with rrl_en.
    """
    (name, run_spec), = runs.items()
    run = measure.load_channel_run(folder / name / DATA, seconds(run_spec["tstop"]))
    window = measure.measured_window(run, MEASURED_PERIODS)
    log(f"run {name}: settling counts from {run.t_start * 1e6:.3f} us, last P1 starts at {run.t_p1 * 1e6:.3f} us")

    # preset charge at the start, when the ties open and when the loop is enabled
    t, values = measure.read_wrdata(folder / name / PRESET_DATA, len(PRESET_VECTORS))
    if t[-1] < seconds(run_spec["tstop"]) * (1 - 1e-4):
        raise ValueError(f"{PRESET_DATA} ends at {t[-1]:.6g} s, before the stop time")
    vectors = dict(zip(PRESET_VECTORS, values))
    tie_high = float(np.max(vectors["tie"]))
    enable_high = float(np.max(vectors["enable"]))
    if tie_high < 1.0 or enable_high < 1.0:
        raise ValueError(f"tie or enable never rises (peaks {tie_high:.3g} V, {enable_high:.3g} V)")
    released = last_crossing(t, vectors["tie"], tie_high / 2, rising=False)
    enabled = last_crossing(t, vectors["enable"], enable_high / 2, rising=True)
    gate = {when: float(np.interp(at, t, vectors["gate_diff"])) for when, at in
            (("start", t[0]), ("release", released), ("enable", enabled))}
    log(f"input nodes, differential: {gate['start'] * 1e3:+.4f} mV at the start, {gate['release'] * 1e3:+.4f} mV "
        f"when the ties open at {released * 1e6:.3f} us, {gate['enable'] * 1e3:+.4f} mV when the loop is "
        f"enabled at {enabled * 1e6:.3f} us; common mode {vectors['gate_cm'][0]:.4f} V at the start, "
        f"{np.interp(released, t, vectors['gate_cm']):.4f} V at the release")
    log(f"integrators, differential at the start: in-phase {vectors['int_i'][0] * 1e3:+.4f} mV, "
        f"quadrature {vectors['int_q'][0] * 1e3:+.4f} mV; at the end: in-phase {vectors['int_i'][-1] * 1e3:+.4f} mV, "
        f"quadrature {vectors['int_q'][-1] * 1e3:+.4f} mV")

    # tone and ripple over the last periods
    tone = measure.tone_gain_db(run.t, run.vout, run.vhall, *window)
    in_phase, quadrature = measure.ripple_components(run.t, run.vout, *window, run.t_p1)
    log(f"tone gain {tone:.4f} dB; ripple in-phase {in_phase * 1e3:+.4f} mV, quadrature {quadrature * 1e3:+.4f} mV")

    # settling, counted as in the channel bench
    try:
        record = measure.settle_record(run.t, run.vout, run.t_start, run.t_p1, floor=SETTLE_FLOOR)
        settle, magnitudes, final = record["periods"], record["magnitudes"], record["final"]
    except measure.NotSettledError as error:
        log(f"settle_periods omitted: {error}")
        settle, magnitudes, final = None, error.magnitudes, error.final
    log(f"settling: final {final * 1e3:.4f} mV; per period from the first P1 after the count starts, mV: "
        + " ".join(f"{value * 1e3:.3f}" for value in magnitudes))

    return {"settle_periods": (settle, 2), "tone_gain_db": (tone, 3),
            "ripple_mv": (math.hypot(in_phase, quadrature) * 1e3, 4),
            "gate_diff_start_mv": (gate["start"] * 1e3, 4), "gate_diff_release_mv": (gate["release"] * 1e3, 4),
            "gate_diff_enable_mv": (gate["enable"] * 1e3, 4)}


def model_error(root, folder, off, window, suppressed, floor, log):
    """The model's suppression at this corner against the transistors', from block simulations made here.

    The first stage's offset with the clock running and the blanking steps are fitted to this
    corner's loop-off run, so the loop-on figure is the model's own prediction.
    """
    import model
    import model_params
    signoff = os.environ.get("SIGNOFF_HEADER")
    mismatch = bool(signoff) and "_mismatch" in Path(signoff).read_text()
    params = model_params.extract(folder / "model" / "blocks", header(root), log,
                                  nominal=model_params.HELD if mismatch else None)
    quiet = {name: value for name, value in params.items() if name not in model.NOISE}
    first = model.run(folder / "model" / "fit", quiet, model.RUNS["off"])
    params = model_params.fit_core(params, model_params.shape(off.t, off.vout, off.t_p1, *window),
                                   model_params.shape(first.t, first.vout, off.t_p1, *window), log)
    log("model parameters after the fit: " + ", ".join(f"{name} {value:.6g}" for name, value in params.items()))
    value, _ = model.channel_figures(folder / "model", params, log, floor)
    if suppressed is None:
        log("model_error_db omitted: the transistors give no suppression figure")
        return None
    log(f"model: suppression {value:.2f} dB against the transistors' {suppressed:.2f} dB")
    return abs(value - suppressed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the whole-channel bench and print its figures.")
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[1])
    parser.add_argument("--mode", choices=tuple(MODES), default="channel",
                        help="loop on and off; the loop-on run from a long-disabled loop's charge; "
                             "or the loop enabled after a loop-off start")
    parser.add_argument("--template", type=Path, help="deck template (default: the mode's own under benches/)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--minutes", type=float, default=30)
    parser.add_argument("--no-model", action="store_true",
                        help="leave out the model's block decks and run, and so model_error_db")
    parser.add_argument("--floor", type=float, default=FLOOR, help="loop-off magnitude a quadrature needs to be judged, V")
    args = parser.parse_args(argv)

    root = args.root.resolve()
    runs, default_template, default_folder, log_name = MODES[args.mode]
    template = args.template or root / default_template
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / default_folder / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / log_name, "w") as log_file:
        def log(line):
            log_file.write(line + "\n")
            log_file.flush()

        log(f"corner {args.corner}, template {template}, folder {folder}")
        try:
            prepare(root, template, folder, runs)
            simulate(folder, args.ngspice, args.minutes, log, runs)
            values = figures(folder, args.floor, log) if args.mode == "channel" else preset_figures(folder, log, runs)
            if args.mode == "channel" and not args.no_model:
                off = measure.load_channel_run(folder / "off" / DATA, seconds(RUNS["off"]["tstop"]))
                window = measure.measured_window(off, MEASURED_PERIODS)
                values["model_error_db"] = (model_error(root, folder, off, window, values["suppression_db"][0],
                                                        args.floor, log), 2)
        except (BenchError, ValueError, OSError, ModelError, ParameterError) as error:
            log(f"failed: {error}")
            print(f"channel: {error}", file=sys.stderr)
            return 1

    for name, (value, digits) in values.items():
        if value is not None:
            print(f"{name} = {value:.{digits}f}")
    # A clipped reference or a loop that never settles leaves its figure out, and signoff fails that
    # row; the other figures of the same runs still stand.
    if values["settle_periods"][0] is None:
        print("channel: the ripple never settled; see channel.log", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
