#!/usr/bin/env python3
"""Common-mode loop plots"""

import argparse
import cmath
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from crossings import KICK_WORST, PARAMETER, POINTS  # noqa: E402
from datasheet import CLOSING, NUMBER, DatasheetError, read_closing, read_columns  # noqa: E402

OUT = Path("build/cm_loops")
BEFORE = OUT / "before"
PICTURE = Path("doc/cm_loops.png")
CORNER = "ff_hot"
REVISION = "64ccdc3"
RUN_MINUTES = 30
MAX_JOBS = 8

# Plot decks and the benches they copy
LOOPS = {"plot_cm1": "benches/loop_cm1.sp", "plot_cm2": "benches/loop_cm2.sp"}
KICK = "plot_kick"
KICK_SOURCE = "benches/cm_kick.sp"
LOOP_FILE = "plot_loop.txt"
# The kick bench's swing-back at each DC point (the crossings' DC points, in their order)
KICK_FIGURES = dict(zip(POINTS, KICK_WORST["kick_pct"]))

# A figure that sim printed once, or as the range of its repeated prints (a..b)
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")


class PlotError(Exception):
    pass


def progress(text):
    print(f"cm_loops: {text}", flush=True)


# Plot decks

def retitle(text, source):
    title, rest = text.split("\n", 1)
    if not title.startswith("*"):
        raise PlotError(f"{source} has no title line")
    return f"{title} (plot copy)\n{rest}"


def loop_deck(text, source):
    """A loop bench that also writes its return ratio in dB and degrees over frequency."""
    if text.count("\n.endc") != 1:
        raise PlotError(f"{source} must close its control block exactly once")
    head, tail = text.split("\n.endc")
    added = ["", "* Return ratio for the plot", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {LOOP_FILE} loop_db loop_ph"]
    return retitle(head + "\n" + "\n".join(added) + "\n.endc" + tail, source)


def kick_file(word):
    return f"plot_kick_{word}.txt"


def kick_deck(text, source):
    """The kick bench, writing the output common mode of each DC point of its loop to a file of its own.

    Returns the deck and the loop's words for the points, in the bench's order.
    """
    loops = re.findall(r"^[ \t]*foreach (\w+) (.+)$", text, re.MULTILINE)
    if len(loops) != 1:
        raise PlotError(f"{source} must hold exactly one foreach loop")
    variable, words = loops[0][0], loops[0][1].split()
    try:
        values = tuple(float(word) for word in words)
    except ValueError:
        raise PlotError(f"{source}: the foreach loop steps through {' '.join(words)}") from None
    if sorted(values) != sorted(POINTS):
        raise PlotError(f"{source}: the foreach loop steps through {' '.join(words)}, not the plot's DC points")

    # Write vcm right after the bench computes it, inside the loop
    found = re.findall(r"^([ \t]*)let vcm = .*$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{source} must compute vcm exactly once")
    indent = found[0]
    added = [f"{indent}set wr_singlescale", f"{indent}set wr_vecnames",
             f"{indent}wrdata {kick_file('{$' + variable + '}')} vcm"]
    deck = re.sub(r"^[ \t]*let vcm = .*$", lambda match: match[0] + "\n" + "\n".join(added), text,
                  flags=re.MULTILINE)
    return retitle(deck, source), words


def write_decks(tree_root):
    """Plot decks from one tree's own benches, and the configuration that runs them there."""
    folder = tree_root / OUT
    folder.mkdir(parents=True, exist_ok=True)
    for bench, source in LOOPS.items():
        (folder / f"{bench}.sp").write_text(loop_deck((tree_root / source).read_text(), source))
    deck, words = kick_deck((tree_root / KICK_SOURCE).read_text(), KICK_SOURCE)
    (folder / f"{KICK}.sp").write_text(deck)
    lines = ["# Lory-split common-mode loop plots, written by tools/cm_loops.py",
             'include = "signoff/lory_split.toml"']
    for bench in [*LOOPS, KICK]:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{OUT / bench}.sp"']
    (folder / "plots.toml").write_text("\n".join(lines) + "\n")
    return words


# Reading sim's output

@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    netlist: str = ""
    folder: Path = None
    problems: list = field(default_factory=list)


def read_output(bench, corner, returncode, stdout, swept):
    """Figures of one sim run of a plot bench, at each DC point where it is swept."""
    run = Run(bench, corner)
    if returncode != 0:
        run.problems.append(f"sim exited with code {returncode}")
    figure_line = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: {PARAMETER}=({NUMBER}))?: (.+)$")
    closing = []
    plain_lines = 0
    for line in stdout.splitlines():
        line = line.strip()
        if not line:
            continue
        match = figure_line.match(line)
        if match:
            value, text = match.groups()
            figures = {}
            for piece in text.split(", "):
                found = FIGURE.fullmatch(piece)
                if not found:
                    run.problems.append(f"unreadable figure '{piece}' in: {line}")
                    continue
                if found[3] is None:
                    figures[found[1]] = float(found[2])
                else:
                    run.ranges[found[1]] = (float(found[2]), float(found[3]))
            if value is None:
                plain_lines += 1
                run.figures.update(figures)
            else:
                if float(value) in [float(text) for text in run.points]:
                    run.problems.append(f"more than one figure line at {PARAMETER}={value}")
                run.points[value] = figures
            continue
        match = CLOSING.match(line)
        if match:
            closing.append(match)
            continue
        run.problems.append(f"unread line: {line}")

    # Check that the run is whole
    if swept:
        if plain_lines:
            run.problems.append(f"figure line without a DC point, where {PARAMETER} is swept")
        values = [float(text) for text in run.points]
        for value in POINTS:
            if value not in values:
                run.problems.append(f"no figure line at {PARAMETER}={value:g}")
        if len(values) != len(POINTS):
            run.problems.append(f"{len(values)} DC points, not {len(POINTS)}")
    elif run.points:
        run.problems.append("figure line at a DC point, where nothing is swept")
    elif plain_lines != 1:
        run.problems.append(f"{plain_lines} figure lines")
    read_closing(run, closing)
    return run


# Reading the waveforms

def finite_columns(path, names):
    try:
        columns = read_columns(path, names)
    except DatasheetError as error:
        raise PlotError(str(error)) from None
    for name in names:
        if not all(math.isfinite(value) for value in columns[name]):
            raise PlotError(f"{path}: {name} is not finite everywhere")
    return columns


def rising(values, path, name):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PlotError(f"{path}: {name} does not rise from line to line")


def read_loop(path, figures):
    """Frequency, loop_db and loop_ph of one loop run, checked against the figures that the run printed."""
    columns = finite_columns(path, ("frequency", "loop_db", "loop_ph"))
    rising(columns["frequency"], path, "frequency")

    # The bench reads loop_dc at 1 kHz, its first frequency, and mm over the whole band
    missing = [name for name in ("loop_dc", "mm") if name not in figures]
    if missing:
        raise PlotError(f"{path}: the run printed no {', '.join(missing)}")
    if not math.isclose(columns["frequency"][0], 1e3, rel_tol=1e-6):
        raise PlotError(f"{path} starts at {columns['frequency'][0]:g} Hz, not at 1 kHz")
    if not math.isclose(columns["loop_db"][0], figures["loop_dc"], abs_tol=0.01):
        raise PlotError(f"{path}: loop_db at 1 kHz is {columns['loop_db'][0]:.5g}, "
                        f"and the run printed loop_dc={figures['loop_dc']:g}")
    least = min(abs(1 + 10 ** (db / 20) * cmath.exp(1j * math.radians(degrees)))
                for db, degrees in zip(columns["loop_db"], columns["loop_ph"]))
    if not math.isclose(least, figures["mm"], rel_tol=1e-3):
        raise PlotError(f"{path}: the least |1 + T| is {least:.5g}, and the run printed mm={figures['mm']:g}")
    return columns


def kick_figure(time_values, vcm, start=100e-9, settled=1.4e-6):
    """Swing-back past the final value in % of the first excursion, as the kick bench measures it."""
    window = [(moment, value) for moment, value in zip(time_values, vcm) if moment >= settled]
    if len(window) < 2:
        raise PlotError(f"the waveform ends before {settled * 1e9:g} ns")
    area = sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(window, window[1:]))
    final = area / (window[-1][0] - window[0][0])
    after = [(moment, value - final) for moment, value in zip(time_values, vcm) if moment >= start]
    peak_at, first = max(after, key=lambda pair: pair[1])
    if first <= 0:
        raise PlotError("the output common mode never rises above its final value")
    back = min(value for moment, value in after if peak_at <= moment <= settled)
    return max(0.0, -back / first * 100)


def read_kick(path, printed):
    """Time and vcm of one kick point, with its swing-back checked against the figure that the run printed."""
    columns = finite_columns(path, ("time", "vcm"))
    rising(columns["time"], path, "time")
    found = kick_figure(columns["time"], columns["vcm"])
    if not math.isclose(found, printed, abs_tol=0.05):
        raise PlotError(f"{path}: the waveform swings back by {found:.2f} %, and the run printed {printed:g} %")
    return columns


# Trees

@dataclass
class Tree:
    name: str
    root: Path
    label: str
    kick_words: list = field(default_factory=list)
    runs: dict = field(default_factory=dict)


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout.strip()


def after_tree():
    head = git("rev-parse", "--short=7", "HEAD")
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    return Tree("after", ROOT, f"working tree on {head}" + (" with changes" if changed else ""))


def before_tree(revision):
    """The revision's tree in build/cm_loops/before, exported again only when the revision changes."""
    commit = git("rev-parse", "--verify", f"{revision}^{{commit}}")
    short = git("rev-parse", "--short=7", commit)
    folder = ROOT / BEFORE
    stamp = folder / ".revision"
    if not (stamp.is_file() and stamp.read_text().strip() == commit):
        progress(f"exporting {short} into {BEFORE}")
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        archive = subprocess.Popen(["git", "archive", commit], cwd=ROOT, stdout=subprocess.PIPE)
        unpacked = subprocess.run(["tar", "-x", "-C", str(folder)], stdin=archive.stdout)
        archive.stdout.close()
        if archive.wait() != 0 or unpacked.returncode != 0:
            raise PlotError(f"could not export {short} into {BEFORE}")
        stamp.write_text(commit + "\n")

    # Netlists and layout of that revision, by its own Makefile
    progress(f"building the netlists and layout of {short}")
    log = ROOT / OUT / "before_make.log"
    with open(log, "w") as handle:
        done = subprocess.run(["make", "-C", str(folder), "netlist", "layout"], stdout=handle,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise PlotError(f"make netlist layout failed in {BEFORE}; see {log.relative_to(ROOT)}")
    return Tree("before", folder, short)


# Runs through sim

def run_sim(tree, bench, corner):
    out = OUT / "runs" / bench
    command = ["signoff", "sim", str(OUT / "plots.toml"), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    swept = bench in LOOPS
    if swept:
        command += ["--at", f"{PARAMETER}=" + ",".join(f"{value:g}" for value in POINTS)]
    progress(f"{bench} at {corner} in the {tree.name} tree")
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=tree.root, capture_output=True, text=True, errors="replace",
                              stdin=subprocess.DEVNULL, timeout=RUN_MINUTES * 60)
    except FileNotFoundError:
        raise PlotError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise PlotError(f"{bench} at {corner} in the {tree.name} tree timed out after {RUN_MINUTES} minutes") from None
    (tree.root / out.parent / f"{bench}.out").write_text(done.stdout + done.stderr)
    run = read_output(bench, corner, done.returncode, done.stdout, swept)
    if done.stderr.strip():
        run.problems.append("stderr: " + done.stderr.strip().splitlines()[-1])
    if run.problems:
        raise PlotError(f"{bench} at {corner} in the {tree.name} tree: " + "; ".join(run.problems))
    run.folder = tree.root / out / "spec" / bench
    progress(f"{bench} at {corner} in the {tree.name} tree: {run.netlist}, {time.monotonic() - start:.0f} s")
    return run


def point_folder(run, value):
    """Run folder of one DC point, named by the value as sim printed it."""
    printed = [text for text in run.points if float(text) == value]
    if len(printed) != 1:
        raise PlotError(f"{run.bench}: no single figure line at {PARAMETER}={value:g}")
    folder = run.folder / f"{run.corner}_{PARAMETER}_{printed[0]}"
    if not folder.is_dir():
        raise PlotError(f"{run.bench}: no run folder {folder}")
    return folder, run.points[printed[0]]


# Picture

def point_name(value):
    return f"{PARAMETER}={value:+g} V" if value else f"{PARAMETER}=0"


def draw(trees, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure = plt.figure(figsize=(9.6, 9.0), dpi=90)
    grid = figure.add_gridspec(3, 2, height_ratios=(1, 1, 1.1))
    colours = dict(zip(POINTS, ("tab:blue", "tab:orange", "tab:green")))
    styles = {"before": dict(linestyle="--", linewidth=1.8), "after": dict(linestyle="-", linewidth=1.0)}

    # Loop gain and phase, one column for each loop
    for column, bench in enumerate(LOOPS):
        source = LOOPS[bench]
        magnitude = figure.add_subplot(grid[0, column])
        phase = figure.add_subplot(grid[1, column], sharex=magnitude)
        for tree in trees:
            run = tree.runs[bench]
            for value in POINTS:
                folder, figures = point_folder(run, value)
                data = read_loop(folder / LOOP_FILE, figures)
                label = (f"{tree.name}, {point_name(value)}: pm {figures['pm_deg']:.1f} deg, "
                         f"mm {figures['mm']:.2f}")
                style = dict(color=colours[value], **styles[tree.name])
                magnitude.semilogx(data["frequency"], data["loop_db"], label=label, **style)
                phase.semilogx(data["frequency"], data["loop_ph"], **style)
        magnitude.axhline(0, color="grey", linewidth=0.5)
        phase.axhline(-180, color="grey", linewidth=0.5)
        magnitude.set_title(f"{Path(source).stem} ({source}) at {corner}", fontsize=9)
        magnitude.set_ylabel("|T| (dB)")
        phase.set_ylabel("phase of T (deg)")
        phase.set_xlabel("frequency (Hz)")
        magnitude.legend(fontsize=6.5, loc="lower left")
        plt.setp(magnitude.get_xticklabels(), visible=False)

    # Kick response at each DC point
    axis = figure.add_subplot(grid[2, :])
    for tree in trees:
        run = tree.runs[KICK]
        for word in tree.kick_words:
            value = float(word)
            printed = run.figures.get(KICK_FIGURES[value])
            if printed is None:
                raise PlotError(f"{KICK} in the {tree.name} tree printed no {KICK_FIGURES[value]}")
            data = read_kick(run.folder / corner / kick_file(word), printed)
            axis.plot([moment * 1e9 for moment in data["time"]], data["vcm"],
                      label=f"{tree.name}, {point_name(value)}: swing-back {printed:.1f} %",
                      color=colours[value], **styles[tree.name])
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output common mode (V)")
    axis.set_title(f"cm_kick ({KICK_SOURCE}) at {corner}, common-mode current step into the outputs", fontsize=9)
    axis.legend(fontsize=6.5, ncol=2)

    # Where each set of curves came from
    names = [f"{tree.name}: {tree.label}, {tree.runs[KICK].netlist}" for tree in trees]
    figure.suptitle(f"Common-mode loops at {corner}; " + "; ".join(names), fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / path, dpi=90)
    plt.close(figure)
    progress(f"wrote {path}, {(ROOT / path).stat().st_size // 1024} kB")


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the common-mode loops and kick before and after a change")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--before", default=REVISION, help="revision of the circuit before the change")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", type=Path, default=PICTURE)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_JOBS:
        print(f"cm_loops: --jobs must lie between 1 and {MAX_JOBS}", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        trees = [before_tree(arguments.before), after_tree()]
        for tree in trees:
            tree.kick_words = write_decks(tree.root)

        # Every plot bench in both trees
        jobs = [(tree, bench) for tree in trees for bench in [*LOOPS, KICK]]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            runs = list(pool.map(lambda job: run_sim(job[0], job[1], arguments.corner), jobs))
        for (tree, bench), run in zip(jobs, runs):
            tree.runs[bench] = run
        for tree in trees:
            kinds = {run.netlist for run in tree.runs.values()}
            if len(kinds) != 1:
                raise PlotError(f"the runs in the {tree.name} tree used different netlists: {', '.join(sorted(kinds))}")

        draw(trees, arguments.corner, arguments.output)
    except (PlotError, OSError) as error:
        print(f"cm_loops: {error}", file=sys.stderr, flush=True)
        return 1
    progress(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
