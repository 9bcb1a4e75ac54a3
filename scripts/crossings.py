#!/usr/bin/env python3
"""Each block's shortest benches at the corner crossings, collected into doc/crossings.md."""
import argparse
import csv
import json
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "benches/crossings/crossings.toml"
COMMAND = "make crossings"

# crossing points: name, what it crosses, process, vdda, vddd, temperature, passives
CROSSINGS = [
    ("ss_cold", "slow and cold at low supply", "ss", 3.0, 1.08, -40, "wcs"),
    ("ff_hot_low", "fast and hot at low supply", "ff", 3.0, 1.08, 125, "bcs"),
    ("ss_bcs", "slow transistors, fast passives", "ss", 3.3, 1.2, 25, "bcs"),
    ("ss_bcs_cold", "slow transistors, fast passives", "ss", 3.3, 1.2, -40, "bcs"),
    ("ss_bcs_hot", "slow transistors, fast passives", "ss", 3.3, 1.2, 125, "bcs"),
    ("ff_wcs", "fast transistors, slow passives", "ff", 3.3, 1.2, 25, "wcs"),
    ("ff_wcs_cold", "fast transistors, slow passives", "ff", 3.3, 1.2, -40, "wcs"),
    ("ff_wcs_hot", "fast transistors, slow passives", "ff", 3.3, 1.2, 125, "wcs"),
    ("ss_shift_cold", "level shifters at ss, 1.08 V into 3.6 V", "ss", 3.6, 1.08, -40, "wcs"),
    ("ss_shift_hot", "level shifters at ss, 1.08 V into 3.6 V", "ss", 3.6, 1.08, 125, "wcs"),
]

BLOCKS = [
    ("bias", ["bias_leaf"]),
    ("amplifier", ["gain", "loop_amp", "loop_cm1", "loop_cm2"]),
    ("ripple loop", ["loop_rrl", "loop_int", "loop_int_cm", "sense_leaf", "range_leaf"]),
    ("noise", ["noise"]),
    ("control drivers and spin", ["spin", "ctrl_drive"]),
]

FIGURE_LINE = re.compile(r"^(?P<bench>[A-Za-z0-9_]+) (?P<corner>[A-Za-z0-9_]+)(?: (?P<at>[^:]+))?: (?P<figures>.+)$")
ROW_LINE = re.compile(r"^row (?P<row>[A-Za-z0-9_]+), (?P<status>[^:]+): (?P<detail>.+)$")
PAIR = re.compile(r"^(?P<name>[A-Za-z0-9_]+)=(?P<value>\S+)$")
MORE = re.compile(r"^(?P<last>.*) and (?P<count>\d+) more$")
# a measure's line may go on with its trigger and target times
LOG_FIGURE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
                        r"(?:\s+targ=.*)?$")
# benches whose per-switch figures are summarised on the page; results.json keeps every figure
SUMMARY = {"ctrl_drive": ["rise_max_ns", "fall_max_ns", "high_min_v", "low_max_v"]}
# simulator messages that make a figure doubtful though the bench printed it
LOG_NOTES = [
    (re.compile(r"gmin stepping failed", re.I), "gmin stepping failed"),
    (re.compile(r"source stepping failed", re.I), "source stepping failed"),
    (re.compile(r"Transient op started", re.I), "operating point from a transient"),
    (re.compile(r"Timestep too small", re.I), "time step too small"),
]


class CrossingError(Exception):
    pass


def parse_output(text, bench, log=None):
    """Figures and row verdicts that signoff sim printed for one bench at one corner.

    A bench that fails prints its ngspice errors on the figure line in place of the figures;
    that text is raised as the run's error. A long figure line ends in 'and N more', and then
    the figures come from the bench's ngspice log, which must hold every one that was shown.
    """
    figures, rows = {}, {}
    for line in text.splitlines():
        line = line.strip()
        row = ROW_LINE.match(line)
        if row:
            rows[row["row"]] = {"status": row["status"], "detail": row["detail"]}
            continue
        match = FIGURE_LINE.match(line)
        if not match or match["bench"] != bench:
            continue
        if match["figures"].startswith("ngspice:") or "=" not in match["figures"]:
            raise CrossingError(match["figures"])
        parts = match["figures"].split(", ")
        more = MORE.match(parts[-1])
        if more:
            parts[-1] = more["last"]
        for part in parts:
            pair = PAIR.match(part.strip())
            if not pair:
                raise CrossingError(f"unparsed figure '{part}' in line '{line}'")
            # a measure that found nothing is printed as none
            if pair["value"] == "none":
                figures[pair["name"]] = None
                continue
            try:
                figures[pair["name"]] = float(pair["value"])
            except ValueError:
                raise CrossingError(f"figure {pair['name']} is not a number: '{pair['value']}'") from None
        if more:
            shown, figures = figures, log_figures(log)
            if len(figures) != len(shown) + int(more["count"]):
                raise CrossingError(f"{log} holds {len(figures)} figures, signoff printed "
                                    f"{len(shown) + int(more['count'])}")
            for name, value in shown.items():
                if name not in figures or (value is not None and
                                       abs(figures[name] - value) > 1e-4 * max(abs(value), 1e-30)):
                    raise CrossingError(f"figure {name} in {log} differs from the one printed")
    return figures, rows


def log_figures(log):
    """Every 'name = number' line of an ngspice log, in order."""
    if log is None or not Path(log).is_file():
        raise CrossingError(f"the figure line is cut short and the log {log} is missing")
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = LOG_FIGURE.match(line.strip())
        if match:
            figures[match["name"]] = float(match["value"])
    return figures


def refresh(result, folder):
    """Figures, rows and error of a stored run, parsed again from its output."""
    result.pop("error", None)
    log = folder / "spec" / result["bench"] / result["corner"] / "run.log"
    try:
        result["figures"], result["rows"] = parse_output(result["stdout"], result["bench"], log)
    except CrossingError as error:
        result["figures"], result["rows"] = {}, {}
        result["error"] = str(error)
    missed = any(not verdict["status"].startswith("met") for verdict in result["rows"].values())
    if result["exit"] != 0 and "error" not in result and not (missed and result["figures"]):
        lines = [line for line in (result["stderr"] + "\n" + result["stdout"]).splitlines() if line.strip()]
        result["error"] = f"exit {result['exit']}: " + (lines[-1] if lines else "no output")
    elif not result["figures"] and "error" not in result:
        result["error"] = "no figure printed"


def read_values(path):
    """Row values from signoff's values.csv: {row: (value, unit)}."""
    if not path.is_file():
        return {}
    with open(path, newline="") as handle:
        return {entry["row"]: (float(entry["value"]), entry["unit"]) for entry in csv.DictReader(handle)}


def run_one(root, bench, corner, out, minutes):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=minutes * 60)
        code, stdout, stderr = done.returncode, done.stdout, done.stderr
    except subprocess.TimeoutExpired as expired:
        code, stdout, stderr = None, expired.stdout or "", f"timed out after {minutes} minutes"
        stdout = stdout.decode() if isinstance(stdout, bytes) else stdout
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {"bench": bench, "corner": corner, "command": " ".join(command), "exit": code,
              "cpu_s": round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1),
              "wall_s": round(time.monotonic() - started, 1), "figures": {}, "rows": {}, "values": {},
              "stdout": stdout, "stderr": stderr}
    result["values"] = read_values(out / "spec/values.csv")
    refresh(result, out)
    return result


def known_benches(root):
    """Bench names of the crossing configuration and the project file that it includes."""
    text = "".join((root / name).read_text() for name in ("signoff/lacspin.toml", CONFIG))
    return set(re.findall(r'^\[\[bench\]\]\s*\nname = "([A-Za-z0-9_]+)"', text, re.M))


def log_notes(folder, bench):
    """Doubtful-figure messages in the ngspice logs of one bench run."""
    notes = []
    for log in sorted((folder / "spec" / bench).glob("*/run.log")):
        text = log.read_text(errors="replace")
        notes += [note for pattern, note in LOG_NOTES if pattern.search(text) and note not in notes]
    return notes


def run_all(root, folder, minutes, log, only_crossings=None, only_benches=None):
    benches = known_benches(root)
    results = []
    for name, *_ in CROSSINGS:
        if only_crossings and name not in only_crossings:
            continue
        for block, names in BLOCKS:
            for bench in names:
                if only_benches and bench not in only_benches:
                    continue
                if bench not in benches:
                    results.append({"bench": bench, "corner": name, "skipped": f"no bench {bench} in {CONFIG}"})
                    log(f"{name} {bench}: skipped, no such bench")
                    continue
                result = run_one(root, bench, name, folder / name / bench, minutes)
                results.append(result)
                log(f"{name} {bench}: exit {result['exit']}, {result['cpu_s']} s CPU"
                    + (f", {result['error']}" if "error" in result else ""))
    return results


# page

def number(value):
    if value is None:
        return "none"
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.3g}"
    return f"{value:.4g}"


def limits(root):
    """Row limits, the locked file's and then the project's own, as text: {row: (figure, limit, unit)}."""
    blocks = [block for name in ("signoff/lacspin.limits.toml", "signoff/lacspin.toml")
              for block in (root / name).read_text().split("[[spec]]")[1:]]
    rows = {}
    for block in blocks:
        block = re.split(r"^\[", block, maxsplit=1, flags=re.M)[0]   # up to the next table
        fields = dict(re.findall(r'^(\w+) = (.+)$', block, re.M))
        name = fields.get("name", "").strip('"')
        bounds = []
        if "min" in fields:
            bounds.append(f"at least {fields['min']}")
        if "max" in fields:
            bounds.append(f"at most {fields['max']}")
        stretch = " (stretch)" if fields.get("stretch") == "true" else ""
        rows[name] = (fields.get("figure", "").strip('"'), ", ".join(bounds) + stretch,
                      fields.get("unit", "").strip('"'))
    return rows


def write_page(root, results, page, cpu_total):
    rows = limits(root)
    for result in results:
        if "skipped" not in result:
            folder = root / "build/crossings" / result["corner"] / result["bench"]
            refresh(result, folder)
            result["notes"] = log_notes(folder, result["bench"])
    by_point = {}
    for result in results:
        by_point.setdefault(result["corner"], []).append(result)
    run_benches = sorted({r["bench"] for r in results if "skipped" not in r})
    skipped = sorted({r["bench"] for r in results if "skipped" in r})

    out = [f"Generated by `{COMMAND}` (scripts/crossings.py with {CONFIG}); edit the script, not this page.", ""]
    out += ["# Corner crossings", ""]
    out += ["Each block's shortest benches run once, outside CI, at the crossings that the specification's "
            "ranges allow beyond the four locked corners, with nominal devices (`signoff sim ... --samples 0`). "
            "`stage1` is simulated on the netlist that signoff extracts from its layout (capacitance only); every "
            "other block is its schematic with junction areas and the kit's wire-load estimates. A row's verdict "
            "is signoff's own, at that crossing alone. The slow and cold crossing at low supply is the locked "
            "corner ss_cold, run here for completeness.", ""]
    out += ["| crossing | what it crosses | process | vdda (V) | vddd (V) | temperature (C) | passives |",
            "|---|---|---|---|---|---|---|"]
    for name, what, process, vdda, vddd, temp, passives in CROSSINGS:
        out.append(f"| {name} | {what} | {process} | {vdda} | {vddd} | {temp} | {passives} |")
    out += ["", "| block | benches |", "|---|---|"]
    for block, names in BLOCKS:
        out.append(f"| {block} | {', '.join(f'`{n}`' for n in names)} |")
    out.append("")
    if skipped:
        out += [f"Not run, for want of the bench in the project: {', '.join(f'`{n}`' for n in skipped)}.", ""]
    out += [f"Runs: {sum(1 for r in results if 'skipped' not in r)} of "
            f"{len(CROSSINGS)} crossings by {len(run_benches)} benches, one at a time, "
            f"{cpu_total / 60:.0f} minutes of CPU in all.", ""]

    # misses first
    misses = []
    for result in results:
        if "skipped" in result:
            continue
        if "error" in result:
            misses.append(f"| {result['corner']} | `{result['bench']}` | no result: {result['error']} |")
        if result["notes"]:
            misses.append(f"| {result['corner']} | `{result['bench']}` | ngspice: {', '.join(result['notes'])} |")
        for row, verdict in result["rows"].items():
            if not verdict["status"].startswith("met") and "(stretch)" not in rows.get(row, ("", "", ""))[1]:
                misses.append(f"| {result['corner']} | `{result['bench']}` | row {row} {verdict['status']}: "
                              f"{verdict['detail']} |")
    out += ["## Rows missed, benches that failed and doubtful operating points", ""]
    if misses:
        out += ["| crossing | bench | what |", "|---|---|---|"] + misses
    else:
        out.append("None.")
    out.append("")

    # rows at each crossing
    out += ["## Rows", "", "Each row that a bench judges, at every crossing: the locked rows, then the project's own.", ""]
    judged = sorted({row for r in results for row in r.get("rows", {})}, key=list(rows).index)
    out += ["| row | limit | unit | " + " | ".join(name for name, *_ in CROSSINGS) + " |",
            "|---|---|---|" + "---|" * len(CROSSINGS)]
    for row in judged:
        cells = []
        for name, *_ in CROSSINGS:
            cell = ""
            for result in by_point.get(name, []):
                if row in result.get("rows", {}):
                    value = result["values"].get(row, (None, ""))[0]
                    status = result["rows"][row]["status"]
                    cell = number(value) if value is not None else ""
                    if value is not None and not status.startswith("met"):
                        cell += f" ({status})"
            cells.append(cell)
        figure, limit, unit = rows.get(row, ("", "", ""))
        out.append(f"| {row} | {limit} | {unit} | " + " | ".join(cells) + " |")
    out.append("")

    # every figure, crossing by crossing
    out += ["## Figures by crossing", ""]
    for name, what, *_ in CROSSINGS:
        out += [f"### {name}", "", f"{what.capitalize()}.", "", "| bench | CPU (s) | figures |", "|---|---|---|"]
        for result in by_point.get(name, []):
            if "skipped" in result:
                out.append(f"| `{result['bench']}` | | not run: {result['skipped']} |")
                continue
            shown = {key: value for key, value in result["figures"].items()
                     if key in SUMMARY.get(result["bench"], result["figures"])}
            figures = ", ".join(f"{key} {number(value)}" for key, value in shown.items())
            if len(shown) < len(result["figures"]):
                figures += f" ({len(result['figures']) - len(shown)} per-switch figures in build/crossings/results.json)"
            if "error" in result:
                figures = (figures + "; " if figures else "") + f"failed: {result['error']}"
            if result["notes"]:
                figures += f"; ngspice: {', '.join(result['notes'])}"
            out.append(f"| `{result['bench']}` | {result['cpu_s']:.0f} | {figures} |")
        out.append("")
    page.write_text("\n".join(out))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the corner crossings and write their page.")
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[1])
    parser.add_argument("--page", type=Path, help="results page (default doc/crossings.md)")
    parser.add_argument("--minutes", type=float, default=30, help="time limit of one bench run")
    parser.add_argument("--page-only", action="store_true", help="rewrite the page from the last results")
    parser.add_argument("--crossing", action="append", help="run this crossing only (repeatable; a trial run)")
    parser.add_argument("--bench", action="append", help="run this bench only (repeatable; a trial run)")
    args = parser.parse_args(argv)

    root = args.root.resolve()
    folder = root / "build/crossings"
    folder.mkdir(parents=True, exist_ok=True)
    store = folder / "results.json"
    page = args.page or root / "doc/crossings.md"
    if args.page_only:
        if not store.is_file():
            print(f"crossings: {store} is missing; run without --page-only first", file=sys.stderr)
            return 1
        results = json.loads(store.read_text())
    else:
        with open(folder / "crossings.log", "w") as log_file:
            def log(line):
                print(line, flush=True)
                log_file.write(line + "\n")
                log_file.flush()
            results = run_all(root, folder, args.minutes, log, args.crossing, args.bench)
        # a trial run of some crossings or benches replaces those entries of the last results
        if (args.crossing or args.bench) and store.is_file():
            fresh = {(r["corner"], r["bench"]) for r in results}
            results += [r for r in json.loads(store.read_text()) if (r["corner"], r["bench"]) not in fresh]
        order = {name: i for i, (name, *_) in enumerate(CROSSINGS)}
        benches = [bench for _, names in BLOCKS for bench in names]
        results.sort(key=lambda r: (order.get(r["corner"], len(order)),
                                    benches.index(r["bench"]) if r["bench"] in benches else len(benches)))
        store.write_text(json.dumps(results, indent=1))
    cpu_total = sum(result.get("cpu_s", 0) for result in results)
    write_page(root, results, page, cpu_total)
    failed = [r for r in results if "error" in r or "skipped" in r]
    print(f"crossings: {len(results)} runs, {len(failed)} without a result, {cpu_total:.0f} s of CPU; page {page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
