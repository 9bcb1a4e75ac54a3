#!/usr/bin/env python3
"""Run lacspin_seq through the kit's stock OpenROAD flow and print route violations and slacks."""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

DESIGN_FILES = [HERE / "config.mk", HERE / "constraint.sdc", HERE / "make_tracks.tcl", HERE / "fastroute.tcl",
                ROOT / "rtl" / "lacspin_seq.sv"]
REPORT_TCL = HERE / "report.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "lacspin_seq"
PERIOD_NS = 1562.5
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# b1 to b4
FALLING_REGISTERS = 4

FLOW_TIMEOUT_S = 900
REPORT_TIMEOUT_S = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REPORT_LINE = re.compile(r"^seq_flow (\w+) (.+)$")


class FlowError(Exception):
    pass


def route_violations(metrics_text):
    """Violations left after the last iteration of detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics hold no count of violations: {value!r}")
    return value


def timing(report_text):
    """Setup and hold slack in ns from the report script's output, after its sanity checks."""
    found = {}
    registers = []
    for line in report_text.splitlines():
        match = REPORT_LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2].strip()
        if name == "enable_register":
            registers.append(value)
            continue
        if name in found:
            raise FlowError(f"{name} printed twice")
        found[name] = value

    for name in ("setup_slack_ns", "hold_slack_ns", "falling_registers", "enable_registers"):
        if name not in found:
            raise FlowError(f"the timing report lacks {name}")

    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not re.fullmatch(NUMBER, found[name]):
            raise FlowError(f"{name} is not a number: {found[name]}")
        slack = float(found[name])
        # an unconstrained design reports an infinite slack
        if not math.isfinite(slack) or abs(slack) >= PERIOD_NS:
            raise FlowError(f"{name} {slack} is not the slack of a constrained path")
        slacks[name] = slack

    counts = {}
    for name in ("falling_registers", "enable_registers"):
        if not re.fullmatch(r"\d+", found[name]):
            raise FlowError(f"{name} is not a count: {found[name]}")
        counts[name] = int(found[name])
    if counts["falling_registers"] != FALLING_REGISTERS:
        raise FlowError(f"{counts['falling_registers']} registers load on the falling edge, "
                        f"not the {FALLING_REGISTERS} bias flops")
    if counts["enable_registers"] != 1 or len(registers) != 1:
        raise FlowError(f"en is driven by {counts['enable_registers']} registers: {registers}")
    cell = registers[0].split()[-1]
    if not cell.startswith("sg13g2_df"):
        raise FlowError(f"en starts at {registers[0]}, not at a flip-flop")
    return slacks["setup_slack_ns"], slacks["hold_slack_ns"]


def run(command, log_path, env, timeout, cwd):
    """Run a command with its output in log_path; its CPU seconds, or FlowError."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(command[0]).name} ran past {timeout} s; see {log_path}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}; see {log_path}")
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "seq_flow", help="work folder")
    args = parser.parse_args(argv)

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    folder = args.out.resolve()
    design = folder / "design"
    results = folder / "results" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"

    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1", FLOW_HOME=str(flow_home))
    try:
        for tool in ("make", "yosys", "openroad"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on PATH")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no flow at {flow_home}")

        # a fresh run each time, from copies of the design's files
        shutil.rmtree(folder, ignore_errors=True)
        design.mkdir(parents=True)
        for source in DESIGN_FILES:
            shutil.copy(source, design / source.name)

        flow_cpu = run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={design / 'config.mk'}",
                        f"WORK_HOME={folder}"], folder / "flow.log", env, FLOW_TIMEOUT_S, folder)

        try:
            violations = route_violations((logs / "5_2_route.json").read_text())
        except OSError as error:
            raise FlowError(f"cannot read the route metrics: {error}") from None

        figures = {"route_violations": violations}
        report_cpu = 0.0
        for corner, library in LIBRARIES.items():
            corner_env = dict(env, SEQ_RESULTS=str(results),
                              SEQ_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / library))
            log_path = folder / f"timing_{corner}.log"
            report_cpu += run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_TCL)], log_path,
                              corner_env, REPORT_TIMEOUT_S, folder)
            setup, hold = timing(log_path.read_text())
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"flow in {folder}: CPU {flow_cpu:.1f} s for the flow, {report_cpu:.1f} s for the timing reports")
    print(f"route_violations = {figures['route_violations']}")
    for corner in LIBRARIES:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
