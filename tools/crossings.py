#!/usr/bin/env python3
"""Crossings record"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("tools/crossings.toml")
OUT = Path("build/crossings")
DOCUMENT = Path("doc/crossings.rst")
BENCHES = ("loop_dm", "closed_loop", "startup", "loop_cm1", "loop_cm2", "dac")
MAX_JOBS = 8
RUN_MINUTES = 30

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

def read_output(bench, corner, returncode, stdout, stderr="", timed_out=False):
    """Figures, row verdicts and netlist kind of one sim run, with every reason that it was not made."""
    run = Run(bench, corner)
    if timed_out:
        run.problems.append(f"timed out after {RUN_MINUTES} minutes")
    elif returncode not in (0, 1):
        run.problems.append(f"sim exited with code {returncode}")

    kinds = set()
    closed = False
    figure_lines = 0
    for line in stdout.splitlines():
        line = line.strip()
        if not line:
            continue

        # Figure line, or sim's reason for printing none
        prefix = f"{bench} {corner}: "
        if line.startswith(prefix):
            figure_lines += 1
            pieces = line[len(prefix):].split(", ")
            matches = [FIGURE.fullmatch(piece) for piece in pieces]
            if all(matches):
                for match in matches:
                    run.figures[match[1]] = match[2]
            elif not any(matches):
                run.problems.append(f"no figure: {line[len(prefix):]}")
            else:
                run.problems.append(f"unreadable figure line: {line}")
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
    if figure_lines == 0:
        run.problems.append("no figure line")
    elif figure_lines > 1:
        run.problems.append("more than one figure line")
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


def run_sim(bench, corner, config=CONFIG, out=OUT):
    folder = out / bench / corner
    return run_command(["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
                        "--out", str(folder)])


def run_one(bench, corner, runner):
    returncode, stdout, stderr, timed_out = runner(bench, corner)
    run = read_output(bench, corner, returncode, stdout, stderr, timed_out)
    if run.made:
        missed = sum(text.startswith("missed") for text in run.rows.values())
        print(f"crossings: {bench} at {corner}: {len(run.figures)} figures, {len(run.rows)} rows, {missed} missed",
              flush=True)
    else:
        print(f"crossings: {bench} at {corner}: NOT MADE: {'; '.join(run.problems)}", flush=True)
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


def bench_table(bench, runs):
    figures = list(dict.fromkeys(name for run in runs for name in run.figures))
    rows = list(dict.fromkeys(name for run in runs for name in run.rows))
    kinds = sorted({run.netlist for run in runs if run.netlist}) or ["unknown netlist"]
    header = ["Corner", "Netlist", "Schematic cells", "Run", *figures, *(f"row {name}" for name in rows)]
    body = []
    for run in runs:
        status = "made" if run.made else "NOT MADE: " + "; ".join(run.problems)
        body.append([run.corner, run.netlist or "unknown", run.schematic_cells or "unknown", status,
                     *(run.figures.get(name, "not printed") for name in figures),
                     *(run.rows.get(name, "not judged") for name in rows)])
    title = f"{bench} at the crossings ({', '.join(kinds)})"
    return [bench, "-" * len(bench), "", *list_table(title, header, body)]


def document(corners, runs, config=CONFIG):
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
        f"Of {len(runs)} runs, {made} were made and {len(lost)} could not be made.",
        "",
        *corner_table(corners),
    ]
    if lost:
        lines += ["Runs that could not be made:", ""]
        lines += [f"- {run.bench} at {run.corner}: {'; '.join(run.problems)}" for run in lost]
        lines.append("")
    for bench in dict.fromkeys(run.bench for run in runs):
        lines += bench_table(bench, [run for run in runs if run.bench == bench])
    return "\n".join(lines)


# Command

def main(argv=None, runner=run_sim, output=DOCUMENT):
    parser = argparse.ArgumentParser(description="Run the crossing benches and write their record")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        print(f"crossings: --jobs must lie between 1 and {MAX_JOBS}", file=sys.stderr)
        return 2

    corners = load_corners()
    jobs = [(bench, corner.name) for bench in BENCHES for corner in corners]
    print(f"crossings: {len(jobs)} runs, {arguments.jobs} at a time", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        runs = list(pool.map(lambda job: run_one(*job, runner), jobs))

    # Write the record before judging the exit status
    path = ROOT / output
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document(corners, runs))
    lost = sum(not run.made for run in runs)
    print(f"crossings: wrote {output}; {len(runs) - lost} runs made, {lost} could not be made", flush=True)
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main())
