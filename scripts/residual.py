#!/usr/bin/env python3
"""Residual ripple of one mismatch sample: block simulations on transistors, then the model with its loop on."""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def header_text():
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else ""


def residual(folder, log):
    """Input-referred ripple at 10 kHz over the loop-on run's last ten periods, in uV."""
    nominal = model_params.HELD if "_mismatch" in header_text() else ()
    params = model_params.extract(folder / "blocks", channel.header(ROOT), log, nominal=nominal)
    quiet = {name: value for name, value in params.items() if name not in model.NOISE}
    run = model.run(folder / "on", quiet, model.RUNS["on"])
    t0, t1 = measure.measured_window(run, 10)
    in_phase, quadrature = measure.ripple_components(run.t, run.vout, t0, t1, run.t_p1)
    log(f"model on: in-phase {in_phase * 1e3:+.5f} mV, quadrature {quadrature * 1e3:+.5f} mV at the output, "
        f"gain {params['GAIN']:.2f}")
    return math.hypot(in_phase, quadrature) / params["GAIN"] * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/residual" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "residual.log", "w") as log_file:
        def log(line):
            log_file.write(line + "\n")
            log_file.flush()

        log(f"corner {args.corner}, seed {os.environ.get('SIGNOFF_SEED', 'none')}, folder {folder}")
        try:
            value = residual(folder, log)
        except (model.ModelError, model_params.ParameterError, ValueError, OSError) as error:
            log(f"failed: {error}")
            print(f"residual: {error}", file=sys.stderr)
            return 1
        log(f"residual ripple {value:.4f} uV referred to the plate")
    print(f"ripple_uv = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
