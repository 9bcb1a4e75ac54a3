#!/usr/bin/env python3
"""Parameters of the real-number model from block simulations at one corner and sample."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
# the deck's own copies of models and cells, which the corner's header replaces
OWN_INCLUDE = re.compile(r"^\s*\.include\s+\"?\S*(corner_\w+\.spice|build/netlist/\S+|spice/lacspin\w*\.spice)\"?\s*$",
                         re.I)
INCLUDE = re.compile(r"^(\s*\.include\s+)\"?([^\"\s]+)\"?\s*$", re.I)
SUPPLY_PARAM = re.compile(r"^\s*\.param\s+(vddd?\s*=\s*[-+.\w]+\s*)+$", re.I)

# block decks and the figures each must print
DECKS = {
    "gain": ("benches/gain.sp", ("gain_db", "bw_hz")),
    "loop": ("benches/loop_rrl.sp", ("unity_in_phase_hz", "unity_quadrature_hz", "dc_i_db", "dc_q_db")),
    "sense": ("benches/sense_error.sp", ("gm_i_ns", "error_i_pa", "error_q_pa")),
    "integrator": ("benches/model/int_cap.sp", ("c_int_pf",)),
    "feedback": ("benches/leaf/stage1_gm.sp", ("gm_us", "full_scale_ua")),
    "offset": ("benches/model/stage1_offset.sp", ("null_input_mv", "chopped_current_na")),
    "blank": ("benches/model/loop_blank.sp", ("blank_unity_hz",)),
    "plate": ("benches/plate.sp", ("offset_p1_uv", "offset_p2_uv", "offset_p3_uv", "offset_p4_uv", "hall_p1_uv",
                                   "hall_p2_uv", "hall_p3_uv", "hall_p4_uv", "hall_ref_uv", "plate_drop_v")),
}
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", re.M)
# decks of the whole held amplifier
HELD = ("gain", "loop", "blank")
SPIN_PERIOD = 100e-6


class ParameterError(Exception):
    pass


def deck_text(path, header):
    """A block deck with the corner's header in place of its own models, cells and supplies."""
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if OWN_INCLUDE.match(line) or SUPPLY_PARAM.match(line):
            continue
        match = INCLUDE.match(line)
        if match:
            line = f'{match[1]}"{(Path(path).parent / match[2]).resolve()}"'
        body.append(line)
    return "\n".join([lines[0], header] + body) + "\n"


def figures(text):
    values = {}
    for name, value in FIGURE.findall(text):
        values.setdefault(name, float(value))
    return values


def run_deck(name, deck, needs, folder, header, ngspice="ngspice", minutes=10):
    import channel
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck_text(ROOT / deck, header))
    (where / ".spiceinit").write_text(channel.spiceinit(ROOT))
    # ngspice lower-cases the d_cosim path, so the sequencer goes beside the deck
    if "lacspin_seq_cosim.vvp" in (where / "run.sp").read_text():
        vvp = ROOT / "build/rtl/lacspin_seq_cosim.vvp"
        if not vvp.is_file():
            raise ParameterError(f"{vvp} is missing: build it with make seq")
        shutil.copyfile(vvp, where / vvp.name)
    with open(where / "run.log", "w") as output:
        try:
            code = subprocess.run([ngspice, "-b", "run.sp"], cwd=where, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise ParameterError(f"{name}: ngspice ran past {minutes} minutes")
    text = (where / "run.log").read_text(errors="replace")
    error = channel.ERRORS.search(text)
    if code != 0 or error:
        raise ParameterError(f"{name}: ngspice exit {code}{', ' + error[0].strip() if error else ''} ({where})")
    values = figures(text)
    missing = [figure for figure in needs if figure not in values]
    if missing:
        raise ParameterError(f"{name}: no {', '.join(missing)} in {where / 'run.log'}")
    return values


def derive(blocks):
    """Model parameters from the block figures; every one is named after the model's parameter."""
    gain, loop, sense = blocks["gain"], blocks["loop"], blocks["sense"]
    feedback, offset, plate = blocks["feedback"], blocks["offset"], blocks["plate"]
    params = {}

    # closed-loop gain and its pole, from the -X dB point that the gain deck measures at 57 dB
    params["GAIN"] = 10 ** (gain["gain_db"] / 20)
    ratio = params["GAIN"] / 10 ** (57 / 20)
    if ratio <= 1:
        raise ParameterError(f"gain {gain['gain_db']:.3f} dB is not above the 57 dB that sets bw_hz")
    params["F_CLOSED"] = gain["bw_hz"] / math.sqrt(ratio ** 2 - 1)

    # sense transconductance and the DC error current after each chopper, from the sense chain's own
    # calibration; feedback transconductor; integrator capacitance per side
    params["GM_S"] = sense["gm_i_ns"] * 1e-9
    params["GM_FB"] = feedback["gm_us"] * 1e-6
    params["I_FB_MAX"] = feedback["full_scale_ua"] * 1e-6
    if blocks["integrator"]["c_int_pf"] <= 0:
        raise ParameterError(f"int_cap gives C_int {blocks['integrator']['c_int_pf']} pF")
    params["C_INT"] = blocks["integrator"]["c_int_pf"] * 1e-12
    params["I_ERR_I"] = sense["error_i_pa"] * 1e-12
    params["I_ERR_Q"] = sense["error_q_pa"] * 1e-12

    # each path's unity gain fu = gm_s G gm_fb / (2 pi gm1 C_int) gives gm1, its DC gain the integrator's
    for path, unity, dc in (("I", "unity_in_phase_hz", "dc_i_db"), ("Q", "unity_quadrature_hz", "dc_q_db")):
        if loop[unity] <= 0:
            raise ParameterError(f"loop_rrl's {unity} is {loop[unity]}")
        params[f"GM1_{path}"] = (params["GM_S"] * params["GAIN"] * params["GM_FB"]
                                 / (2 * math.pi * loop[unity] * params["C_INT"]))
        params[f"A_INT_{path}"] = 10 ** (loop[dc] / 20)

    # first stage's chopped offset as the feedback current that cancels it
    params["I_OS1"] = params["GM_FB"] * offset["null_input_mv"] * 1e-3

    # plate: read voltage of each phase without the Hall effect, and its Hall voltage at the tone's peak
    for phase in range(1, 5):
        params[f"OFFSET_P{phase}"] = plate[f"offset_p{phase}_uv"] * 1e-6
        params[f"HALL_P{phase}"] = plate[f"hall_p{phase}_uv"] * 1e-6
    params["HALL_REF"] = plate["hall_ref_uv"] * 1e-6
    params["PLATE_V"] = plate["plate_drop_v"]

    # closed-loop pole while the read switches are open, from the amplifier's loop with Cin floating
    params["F_BLANKED"] = blocks["blank"]["blank_unity_hz"]
    return params


def shape(t, v, t_p1, t0, t1, period=SPIN_PERIOD):
    """Mean of v in each of the 64 ticks of the spin period, folded over whole periods from t0 to t1.

    Tick 0 starts at a P1 read-close edge, t_p1 or a whole number of periods from it.
    """
    import numpy as np
    periods = (t1 - t0) / period
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
        raise ParameterError(f"{t0:.6g} to {t1:.6g} s is not a whole number of spin periods")
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise ParameterError(f"the record does not hold {t0:.6g} to {t1:.6g} s")
    inside = (t >= t0) & (t < t1)
    ticks = np.floor(((t[inside] - t_p1) % period) / period * 64).astype(int) % 64
    counts = np.bincount(ticks, minlength=64)
    if counts.min() < 2:
        raise ParameterError("fewer than two points in a tick")
    return np.bincount(ticks, weights=v[inside], minlength=64) / counts


def fit_core(params, transistor, modelled, log):
    """First-stage offset and blanking steps that make the model's loop-off period match the transistors'.

    Both shapes are 64 tick means over the loop-off run's measured periods, the model's taken with
    the DC bench's offset and no step. A phase is read up to tick 11 (180-degree boundary) or 13 (90) and
    blanked to tick 15; the settled read level gives the offset, and the change while blanked the
    step, each in the read polarity, so c's sign (+ + - -) is taken out.
    """
    difference = transistor - modelled
    read_end = [11, 13, 11, 13]
    sign = [1, 1, -1, -1]
    level = [difference[16 * k + read_end[k]] for k in range(4)]
    jump = [difference[16 * k + 15] - level[k] for k in range(4)]
    offset = sum(s * x for s, x in zip(sign, level)) / 4 / params["GAIN"]
    fitted = dict(params)
    fitted["I_OS1"] = params["I_OS1"] + offset * params["GM1_I"]
    fitted["V_BLANK_180"] = (jump[0] - jump[2]) / 2 / params["GAIN"]
    fitted["V_BLANK_90"] = (jump[1] - jump[3]) / 2 / params["GAIN"]
    quadrature = (level[0] - level[1] - level[2] + level[3]) / 4
    log(f"model core fit: in-phase offset {offset * 1e6:+.3f} uV, blanking steps {fitted['V_BLANK_180'] * 1e6:+.3f} uV "
        f"(180) and {fitted['V_BLANK_90'] * 1e6:+.3f} uV (90), quadrature left {quadrature * 1e3:+.3f} mV at the output")
    return fitted


def nominal_header(header, folder):
    """The header with the kit's mismatch sections swapped for their nominal ones.

    The held benches of the whole amplifier have no operating point with mismatch, because the
    input nodes rest on leakage (signoff/pending, input_node_dc), so a mismatch sample takes the
    closed-loop gain and the loop's unity gain from the nominal models of its corner.
    """
    signoff = os.environ.get("SIGNOFF_HEADER")
    if not signoff:
        return header
    path = Path(signoff).resolve()
    text = path.read_text()
    nominal = MISMATCH_SECTION.sub(r"\1", text)
    folder.mkdir(parents=True, exist_ok=True)
    copy = (folder / "header_nominal.spice").resolve()
    copy.write_text(nominal)
    if f'"{path}"' not in header:
        raise ParameterError(f"the header does not include {path}")
    return header.replace(f'"{path}"', f'"{copy}"')


def extract(folder, header, log, decks=DECKS, ngspice="ngspice", nominal=None):
    """Model parameters from the block decks; those named in nominal run on the corner's nominal models."""
    blocks = {}
    nominal = set(nominal or ())
    plain = nominal_header(header, folder) if nominal else header
    for name, (deck, needs) in decks.items():
        if name in nominal:
            log(f"model block {name}: nominal models of the corner, since its held bench has no operating point "
                "with mismatch")
        blocks[name] = run_deck(name, deck, needs, folder, plain if name in nominal else header, ngspice)
        log(f"model block {name}: " + ", ".join(f"{figure} {blocks[name][figure]:.6g}" for figure in needs))
    params = derive(blocks)
    params.update(V_BLANK_180=0.0, V_BLANK_90=0.0)
    log("model parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in params.items()))
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/model_params"))
    args = parser.parse_args(argv)
    import channel
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = extract(folder, channel.header(ROOT), print)
    except ParameterError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name, value in params.items():
        print(f"{name.lower()} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
