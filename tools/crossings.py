#!/usr/bin/env python3
"""Crossings record"""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("tools/crossings.toml")
OUT = Path("build/crossings")
DOCUMENT = Path("doc/crossings.rst")
BENCHES = ("loop_dm", "closed_loop", "startup", "loop_cm1", "loop_cm2", "dac", "cm_kick")
MAX_JOBS = 8
RUN_MINUTES = 30

# DC points of the common-mode loops (bench parameter vid, V), and the figures read at each
PARAMETER = "vid"
POINTS = (-0.2, 0.0, 0.2)
SWEPT = {
    "loop_cm1": ("pm_deg", "mm", "approach_deg"),
    "loop_cm2": ("pm_deg", "mm", "approach_deg"),
}

# Figures that a run must print, which are also the columns of its table where the bench prints more
REQUIRED = {
    "cm_kick": ("kick_pct", "kick_settle_ns", "kick_m200_pct", "kick_zero_pct", "kick_p200_pct",
                "settle_m200_ns", "settle_zero_ns", "settle_p200_ns"),
}

# Worst of the three DC points as cm_kick prints it, and the figures that it must equal the largest of
KICK_WORST = {
    "kick_pct": ("kick_m200_pct", "kick_zero_pct", "kick_p200_pct"),
    "kick_settle_ns": ("settle_m200_ns", "settle_zero_ns", "settle_p200_ns"),
}

# sim prints a figure as a number, a range of repeated prints (a..b), or either with a sigma
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = rf"{NUMBER}(?:\.\.{NUMBER})?(?:\(sigma {NUMBER}\))?"
FIGURE = re.compile(rf"(\w+)=({VALUE})")
ROW = re.compile(r"^row (\w+), ([^:]+): (.+)$")
VERDICT = re.compile(r"^(met|missed) on the (\w+)$|^not measured$")
CLOSING = re.compile(r"^Not a sign-off\. (\w+) of (.+?); runs in ")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    netlist: str = ""
    schematic_cells: str = ""
    problems: list = field(default_factory=list)

    @property
    def made(self):
        return not self.problems


# Corners

def load_corners(config=CONFIG):
    """The corners that the crossings configuration adds, in its order."""
    data = tomllib.loads((ROOT / config).read_text())
    corners = []
    for entry in data.get("corner", []):
        passives = {entry.get(key, "typ") for key in ("res", "cap", "hbt")}
        if len(passives) != 1:
            raise ValueError(f"{config}: corner {entry['name']} mixes its passive corners")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              passives.pop()))
    if not corners:
        raise ValueError(f"{config} adds no corner")
    return corners


# Reading sim's output

def point_label(parameter, value):
    return f"{parameter}={float(value):g}"


POINT_LABELS = tuple(point_label(PARAMETER, value) for value in POINTS)


def read_figures(text, line, run):
    """Figures of the text after a figure line's colon, or None with the reason kept in the run."""
    pieces = text.split(", ")
    matches = [FIGURE.fullmatch(piece) for piece in pieces]
    if all(matches):
        figures = {}
        for match in matches:
            if match[1] in figures:
                run.problems.append(f"{match[1]} printed twice: {line}")
            figures[match[1]] = match[2]
        return figures
    if not any(matches):
        run.problems.append(f"no figure: {text}")
    else:
        run.problems.append(f"unreadable figure line: {line}")
    return None


def single(value):
    """A printed figure as a float, or None for a range, a sigma or anything else."""
    try:
        return float(value)
    except ValueError:
        return None


def check_points(run):
    """Every DC point of a swept bench, once, with every figure read there as a single number."""
    for label in run.points:
        if label not in POINT_LABELS:
            run.problems.append(f"figure line at {label}, which is not one of {', '.join(POINT_LABELS)}")
    for label in POINT_LABELS:
        if label not in run.points:
            run.problems.append(f"no figure line at {label}")
            continue
        for name in SWEPT[run.bench]:
            if name not in run.points[label]:
                run.problems.append(f"no {name} at {label}")
            elif single(run.points[label][name]) is None:
                run.problems.append(f"{name} at {label} is not a single number: {run.points[label][name]}")


def check_kick(run):
    """cm_kick's worst figures against the largest of its three DC points."""
    for worst, names in KICK_WORST.items():
        values = [single(run.figures.get(name, "")) for name in (worst, *names)]
        if None in values:
            continue
        if not math.isclose(values[0], max(values[1:]), rel_tol=1e-6, abs_tol=1e-9):
            run.problems.append(f"{worst}={run.figures[worst]} is not the largest of {', '.join(names)}")


def worst_point(run, name):
    """(least value, DC point) of one figure over the points of a swept run, or None where one is missing."""
    values = [(single(run.points.get(label, {}).get(name, "")), label) for label in POINT_LABELS]
    if any(value is None for value, _ in values):
        return None
    return min(values, key=lambda pair: pair[0])


def read_output(bench, corner, returncode, stdout, stderr="", timed_out=False):
    """Figures, row verdicts and netlist kind of one sim run, with every reason that it was not made."""
    run = Run(bench, corner)
    if timed_out:
        run.problems.append(f"timed out after {RUN_MINUTES} minutes")
    elif returncode not in (0, 1):
        run.problems.append(f"sim exited with code {returncode}")

    figure_line = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: (\w+)=({NUMBER}))?: (.+)$")
    kinds = set()
    closed = False
    figure_lines = 0
    for line in stdout.splitlines():
        line = line.strip()
        if not line:
            continue

        # Figure line, at a DC point or not, or sim's reason for printing none
        match = figure_line.match(line)
        if match:
            parameter, value, text = match.groups()
            figures = read_figures(text, line, run)
            if parameter is None:
                figure_lines += 1
                run.figures.update(figures or {})
                continue
            label = point_label(parameter, value)
            if label in run.points:
                run.problems.append(f"more than one figure line at {label}")
            run.points[label] = figures or {}
            continue

        # Row verdict
        match = ROW.match(line)
        if match:
            name, verdict, detail = match.groups()
            judged = VERDICT.match(verdict)
            if not judged:
                run.problems.append(f"unknown verdict for row {name}: {verdict}")
            elif verdict == "not measured":
                run.problems.append(f"row {name} not measured: {detail}")
            else:
                kinds.add(judged[2])
            if name in run.rows:
                run.problems.append(f"row {name} printed twice")
            run.rows[name] = f"{verdict}: {detail}"
            continue

        match = CLOSING.match(line)
        if match:
            kinds.add(match[1].lower())
            run.schematic_cells = match[2]
            closed = True
            continue
        run.problems.append(f"unread line: {line}")

    # Check that the run is whole
    if bench in SWEPT:
        if figure_lines:
            run.problems.append(f"figure line without a DC point, where {PARAMETER} is swept")
        check_points(run)
    else:
        if run.points:
            run.problems.append(f"figure line at {', '.join(run.points)}, where nothing is swept")
        if figure_lines == 0:
            run.problems.append("no figure line")
        elif figure_lines > 1:
            run.problems.append("more than one figure line")
    missing = [name for name in REQUIRED.get(bench, ()) if name not in run.figures]
    if missing and figure_lines:
        run.problems.append(f"no {', '.join(missing)}")
    if bench == "cm_kick":
        check_kick(run)
    if not run.rows:
        run.problems.append("no row was judged")
    if not closed:
        run.problems.append("sim's closing line is missing")
    if len(kinds) == 1:
        run.netlist = kinds.pop()
    elif kinds:
        run.problems.append("rows on different netlists: " + ", ".join(sorted(kinds)))
    missed = any(text.startswith("missed") for text in run.rows.values())
    if returncode == 0 and missed:
        run.problems.append("sim exited 0 with a missed row")
    if returncode == 1 and run.made and not missed:
        run.problems.append("sim exited 1 with every row met")
    for line in stderr.splitlines():
        if line.strip():
            run.problems.append(f"stderr: {line.strip()}")
    return run


# Running sim

def run_command(command, minutes=RUN_MINUTES):
    """(exit code, stdout, stderr, timed out) of one signoff command run from the project's root."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, errors="replace",
                              stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except FileNotFoundError:
        return 127, "", "signoff is not installed", False
    except subprocess.TimeoutExpired as expired:
        text = expired.stdout.decode(errors="replace") if isinstance(expired.stdout, bytes) else expired.stdout
        return None, text or "", "", True
    return done.returncode, done.stdout, done.stderr, False


def sim_command(bench, corner, config=CONFIG, out=OUT):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out / bench / corner)]
    if bench in SWEPT:
        command += ["--at", f"{PARAMETER}=" + ",".join(f"{value:g}" for value in POINTS)]
    return command


def run_sim(bench, corner, config=CONFIG, out=OUT):
    returncode, stdout, stderr, timed_out = run_command(sim_command(bench, corner, config, out))

    # Keep sim's output beside its run folder, which sim empties at each run
    (ROOT / out / bench).mkdir(parents=True, exist_ok=True)
    (ROOT / out / bench / f"{corner}.out").write_text(stdout + stderr)
    return returncode, stdout, stderr, timed_out


def run_one(bench, corner, runner):
    start = time.monotonic()
    returncode, stdout, stderr, timed_out = runner(bench, corner)
    seconds = time.monotonic() - start
    run = read_output(bench, corner, returncode, stdout, stderr, timed_out)
    if run.made:
        missed = sum(text.startswith("missed") for text in run.rows.values())
        count = len(run.figures) + sum(len(figures) for figures in run.points.values())
        print(f"crossings: {bench} at {corner}: {count} figures, {len(run.rows)} rows, {missed} missed, "
              f"{seconds:.0f} s", flush=True)
    else:
        print(f"crossings: {bench} at {corner}: NOT MADE after {seconds:.0f} s: {'; '.join(run.problems)}",
              flush=True)
    return run


# Record

def cell(text):
    return str(text).replace("\n", " ").replace("|", "/") or " "


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {cell(row[0])}")
        lines.extend(f"     - {cell(entry)}" for entry in row[1:])
    return lines + [""]


def corner_table(corners):
    rows = [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.passives]
            for corner in corners]
    return list_table("Crossing corners", ["Corner", "Transistors", "Supply (V)", "Temperature (C)",
                                           "Resistors, capacitors and HBTs"], rows)


def run_cells(run):
    status = "made" if run.made else "NOT MADE: " + "; ".join(run.problems)
    return [run.corner, run.netlist or "unknown", run.schematic_cells or "unknown", status]


def worst_cell(run, name):
    found = worst_point(run, name)
    if found is None:
        return "not printed"
    value, label = found
    return f"{value:g} at {label}"


def bench_table(bench, runs):
    rows = list(dict.fromkeys(name for run in runs for name in run.rows))
    kinds = sorted({run.netlist for run in runs if run.netlist}) or ["unknown netlist"]
    title = f"{bench} at the crossings ({', '.join(kinds)})"
    lines = [bench, "-" * len(bench), ""]
    header = ["Corner", "Netlist", "Schematic cells", "Run"]

    # Swept benches: the least of each figure over the DC points, then every point
    if bench in SWEPT:
        names = SWEPT[bench]
        body = [[*run_cells(run), *(worst_cell(run, name) for name in names),
                 *(run.rows.get(name, "not judged") for name in rows)] for run in runs]
        lines += list_table(title, [*header, *(f"least {name}" for name in names), *(f"row {name}" for name in rows)],
                            body)
        body = [[run.corner, label, *(run.points.get(label, {}).get(name, "not printed") for name in names)]
                for run in runs for label in POINT_LABELS]
        lines += list_table(f"{bench} at each DC point ({PARAMETER} in V)", ["Corner", "Point", *names],
                            body)
        return lines

    figures = REQUIRED.get(bench) or list(dict.fromkeys(name for run in runs for name in run.figures))
    body = [[*run_cells(run), *(run.figures.get(name, "not printed") for name in figures),
             *(run.rows.get(name, "not judged") for name in rows)] for run in runs]
    return lines + list_table(title, [*header, *figures, *(f"row {name}" for name in rows)], body)


def document(corners, runs, config=CONFIG, partial=False):
    made = sum(run.made for run in runs)
    lost = [run for run in runs if not run.made]
    lines = [
        ".. Generated by make crossings (tools/crossings.py). Do not edit by hand.",
        "",
        "Crossings record",
        "================",
        "",
        "This file is generated by ``make crossings``, which runs ``tools/crossings.py``. It records one run of "
        "each listed bench at each crossing of the supply, temperature and process ranges that the locked corners "
        f"leave out. Each run is ``signoff sim {config} BENCH --corner CORNER --samples 0``, in which sim "
        "judges at that corner every row that the bench feeds, except the rows over mismatch samples, which it "
        "leaves out. The figures are as sim printed them, and each verdict is sim's own row line. "
        "The column of schematic cells is sim's own closing line; every cell that it does not name, "
        "such as the drawn core, is simulated from its extracted layout. These runs are not part of CI.",
        "",
        f"The common-mode loop benches ({', '.join(SWEPT)}) run with "
        f"``--at {PARAMETER}={','.join(f'{value:g}' for value in POINTS)}`` added, so sim judges each of their "
        "rows at zero input and at +/-200 mV per side. Their tables give the least of each "
        "margin over the three DC points, and then every point. The cm_kick bench steps through the same "
        "three points itself and prints the worst of them with each point's own figures.",
        "",
        f"Of {len(runs)} runs, {made} were made and {len(lost)} could not be made.",
        "",
    ]
    if partial:
        lines += ["This record holds only the corners and benches chosen on the command line, so it is not the "
                  "whole crossings record.", ""]
    lines += corner_table(corners)
    if lost:
        lines += ["Runs that could not be made:", ""]
        lines += [f"- {run.bench} at {run.corner}: {'; '.join(run.problems)}" for run in lost]
        lines.append("")
    for bench in dict.fromkeys(run.bench for run in runs):
        lines += bench_table(bench, [run for run in runs if run.bench == bench])
    return "\n".join(lines)


# Command

def choose(text, names, kind):
    """The names of a comma-separated list, in their own order, or all of them for no list."""
    if text is None:
        return list(names)
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in names]
    if unknown or not chosen:
        raise ValueError(f"no {kind} {', '.join(unknown) or 'chosen'}; there are {', '.join(names)}")
    return [name for name in names if name in chosen]


def main(argv=None, runner=run_sim, output=None):
    parser = argparse.ArgumentParser(description="Run the crossing benches and write their record")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--corner", help="crossing corners to run, with commas between them (default all)")
    parser.add_argument("--bench", help="benches to run, with commas between them (default all)")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        print(f"crossings: --jobs must lie between 1 and {MAX_JOBS}", file=sys.stderr)
        return 2

    # Chosen corners and benches
    corners = load_corners()
    try:
        names = choose(arguments.corner, [corner.name for corner in corners], "crossing corner")
        benches = choose(arguments.bench, BENCHES, "bench")
    except ValueError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    partial = len(names) < len(corners) or len(benches) < len(BENCHES)
    corners = [corner for corner in corners if corner.name in names]

    # A part of the record never replaces the whole one in doc/
    if output is None:
        output = OUT / "crossings.rst" if partial else DOCUMENT

    jobs = [(bench, corner.name) for bench in benches for corner in corners]
    print(f"crossings: {len(jobs)} runs, {arguments.jobs} at a time", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        runs = list(pool.map(lambda job: run_one(*job, runner), jobs))

    # Write the record before judging the exit status
    path = ROOT / output
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document(corners, runs, partial=partial))
    lost = sum(not run.made for run in runs)
    print(f"crossings: wrote {output}; {len(runs) - lost} runs made, {lost} could not be made", flush=True)
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main())
